cosim smoke test: adc_logic through d_cosim, code against q + 2 q1 + q2
.param dvdd=1.8

* logic supply, read back for the bridge threshold
vdvdd dvdd 0 {dvdd}

* clock, rising at 0, falling at Ts/2
vclk clk_src 0 PULSE(0 {dvdd} 0 2n 2n 193.3125n 390.625n)
rclk clk_src clk 1k
cclk clk 0 10f

* reset released at 1.25 Ts, between falling edges
vrst rst_src 0 PWL(0 0 488.281n 0 490.281n {dvdd})
rrst rst_src rst_n 1k

* comparator levels, 20 ns after each rising edge; ones from sample 3 on: 7 7 7 0 0 0 3 5 2 6 4
* (sample 10 is 0101111, a bubble)
vtherm6 therm6_src 0 PWL(0 {dvdd} 2363.750n {dvdd} 2365.750n 0)
vtherm5 therm5_src 0 PWL(0 {dvdd} 2363.750n {dvdd} 2365.750n 0 3926.250n 0 3928.250n {dvdd} 4316.875n {dvdd} 4318.875n 0 4707.500n 0 4709.500n {dvdd} 5098.125n {dvdd} 5100.125n 0)
vtherm4 therm4_src 0 PWL(0 {dvdd} 2363.750n {dvdd} 2365.750n 0 4707.500n 0 4709.500n {dvdd} 5098.125n {dvdd} 5100.125n 0)
vtherm3 therm3_src 0 PWL(0 {dvdd} 2363.750n {dvdd} 2365.750n 0 3926.250n 0 3928.250n {dvdd} 4316.875n {dvdd} 4318.875n 0 4707.500n 0 4709.500n {dvdd})
vtherm2 therm2_src 0 PWL(0 {dvdd} 2363.750n {dvdd} 2365.750n 0 3535.625n 0 3537.625n {dvdd} 4316.875n {dvdd} 4318.875n 0 4707.500n 0 4709.500n {dvdd})
vtherm1 therm1_src 0 PWL(0 {dvdd} 2363.750n {dvdd} 2365.750n 0 3535.625n 0 3537.625n {dvdd})
vtherm0 therm0_src 0 PWL(0 {dvdd} 2363.750n {dvdd} 2365.750n 0 3535.625n 0 3537.625n {dvdd})
rtherm6 therm6_src therm6 1k
rtherm5 therm5_src therm5 1k
rtherm4 therm4_src therm4 1k
rtherm3 therm3_src therm3 1k
rtherm2 therm2_src therm2 1k
rtherm1 therm1_src therm1 1k
rtherm0 therm0_src therm0 1k

* logic: the first node of each list is the vector's MSB
.model logic_in adc_bridge(in_low={0.4*dvdd} in_high={0.6*dvdd})
.model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n)
.model adc_logic_model d_cosim(simulation="$ROOT/build/logic/adc_logic_cosim.so")
alogic_in [rst_n clk therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [d_rst_n d_clk d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] logic_in
alogic [d_rst_n d_clk d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0
+  d_fast6 d_fast5 d_fast4 d_fast3 d_fast2 d_fast1 d_fast0
+  d_main27 d_main26 d_main25 d_main24 d_main23 d_main22 d_main21 d_main20 d_main19 d_main18 d_main17 d_main16 d_main15 d_main14
+  d_main13 d_main12 d_main11 d_main10 d_main9 d_main8 d_main7 d_main6 d_main5 d_main4 d_main3 d_main2 d_main1 d_main0]
+ adc_logic_model
alogic_out [d_code4 d_code3 d_code2 d_code1 d_code0
+  d_fast6 d_fast5 d_fast4 d_fast3 d_fast2 d_fast1 d_fast0
+  d_main27 d_main26 d_main25 d_main24 d_main23 d_main22 d_main21 d_main20 d_main19 d_main18 d_main17 d_main16 d_main15 d_main14
+  d_main13 d_main12 d_main11 d_main10 d_main9 d_main8 d_main7 d_main6 d_main5 d_main4 d_main3 d_main2 d_main1 d_main0]
+ [code4 code3 code2 code1 code0
+  fast6 fast5 fast4 fast3 fast2 fast1 fast0
+  main27 main26 main25 main24 main23 main22 main21 main20 main19 main18 main17 main16 main15 main14
+  main13 main12 main11 main10 main9 main8 main7 main6 main5 main4 main3 main2 main1 main0]
+ logic_out

.control
set num_threads=1
save dvdd code4 code3 code2 code1 code0 fast6 fast5 fast4 fast3 fast2 fast1 fast0
+ main27 main26 main25 main24 main23 main22 main21 main20 main19 main18 main17 main16 main15 main14
+ main13 main12 main11 main10 main9 main8 main7 main6 main5 main4 main3 main2 main1 main0
let points = 0
tran 1n 5.55u
linearize
let points = length(time)
if points < 5000
  echo "smoke_pass = 0"
  quit 1
end

* outputs as numbers, on a 1 ns grid
let half = v(dvdd)[0] / 2
let code = 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let fast_ones = (v(fast6) gt half) + (v(fast5) gt half) + (v(fast4) gt half) + (v(fast3) gt half)
+ + (v(fast2) gt half) + (v(fast1) gt half) + (v(fast0) gt half)
let main_ones = (v(main27) gt half) + (v(main26) gt half) + (v(main25) gt half) + (v(main24) gt half)
+ + (v(main23) gt half) + (v(main22) gt half) + (v(main21) gt half) + (v(main20) gt half)
+ + (v(main19) gt half) + (v(main18) gt half) + (v(main17) gt half) + (v(main16) gt half)
+ + (v(main15) gt half) + (v(main14) gt half) + (v(main13) gt half) + (v(main12) gt half)
+ + (v(main11) gt half) + (v(main10) gt half) + (v(main9) gt half) + (v(main8) gt half)
+ + (v(main7) gt half) + (v(main6) gt half) + (v(main5) gt half) + (v(main4) gt half)
+ + (v(main3) gt half) + (v(main2) gt half) + (v(main1) gt half) + (v(main0) gt half)

* expected: mid-scale (14, four fast units) through reset and the two release edges, then the FIR
compose ones values 7 7 7 7 7 7 0 0 0 3 5 2 6 4
let q1 = 4
let q2 = 4
let failures = 0
let checked = 0
let n = 0
while n < 14
  let t = (n + 0.95) * 390.625e-9
  if n < 3
    let expect = 14
    let expect_fast = 4
  else
    let expect = ones[n] + 2*q1 + q2
    let expect_fast = ones[n]
    let q2 = q1
    let q1 = ones[n]
  end
  let at = floor(t / 1e-9)
  let got = code[at]
  let got_fast = fast_ones[at]
  let got_main = main_ones[at]
  if abs(got - expect) > 0.1 | abs(got_fast - expect_fast) > 0.1 | abs(got_main - expect) > 0.1
    echo "sample $&n: code $&got main units $&got_main fast units $&got_fast, expected $&expect and $&expect_fast"
    let failures = failures + 1
  end
  let checked = checked + 1
  let n = n + 1
end

echo "smoke_checked = $&checked"
echo "smoke_failures = $&failures"
if failures > 0 | checked < 14
  echo "smoke_pass = 0"
  quit 1
end
echo "smoke_pass = 1"
.endc
.end
