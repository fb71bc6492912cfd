logic supply current: adc_logic as routed kit cells at 2.56 MHz with random comparator levels
.include "$ROOT/build/logic/adc_logic_cells.spice"

vdvdd dvdd 0 {dvdd}

* clock, and reset released after two clocks
vclk clk_src 0 PULSE(0 {dvdd} 0 2n 2n 193.3125n 390.625n)
rclk clk_src clk 1k
vrst rst_src 0 PWL(0 0 800n 0 802n {dvdd})
rrst rst_src rst_n 1k

* a new uniform level 0 to 8 every clock, 20 ns after the rising edge, as thermometer bits
vlevel level 0 dc 0 trrandom(1 390.625n 20n 4 4)
btherm0 therm0_src 0 v = v(level) > 1 ? {dvdd} : 0
btherm1 therm1_src 0 v = v(level) > 2 ? {dvdd} : 0
btherm2 therm2_src 0 v = v(level) > 3 ? {dvdd} : 0
btherm3 therm3_src 0 v = v(level) > 4 ? {dvdd} : 0
btherm4 therm4_src 0 v = v(level) > 5 ? {dvdd} : 0
btherm5 therm5_src 0 v = v(level) > 6 ? {dvdd} : 0
btherm6 therm6_src 0 v = v(level) > 7 ? {dvdd} : 0
rtherm0 therm0_src therm0 1k
rtherm1 therm1_src therm1 1k
rtherm2 therm2_src therm2 1k
rtherm3 therm3_src therm3 1k
rtherm4 therm4_src therm4 1k
rtherm5 therm5_src therm5 1k
rtherm6 therm6_src therm6 1k

xlogic clk rst_n therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ code4 code3 code2 code1 code0 fast6 fast5 fast4 fast3 fast2 fast1 fast0
+ main27 main26 main25 main24 main23 main22 main21 main20 main19 main18 main17 main16 main15 main14
+ main13 main12 main11 main10 main9 main8 main7 main6 main5 main4 main3 main2 main1 main0
+ dvdd 0 adc_logic_cells

* DAC switch drivers, about 10 fF a pin
.param cpin = 10f
ccode4 code4 0 {cpin}
ccode3 code3 0 {cpin}
ccode2 code2 0 {cpin}
ccode1 code1 0 {cpin}
ccode0 code0 0 {cpin}
cfast6 fast6 0 {cpin}
cfast5 fast5 0 {cpin}
cfast4 fast4 0 {cpin}
cfast3 fast3 0 {cpin}
cfast2 fast2 0 {cpin}
cfast1 fast1 0 {cpin}
cfast0 fast0 0 {cpin}
cmain27 main27 0 {cpin}
cmain26 main26 0 {cpin}
cmain25 main25 0 {cpin}
cmain24 main24 0 {cpin}
cmain23 main23 0 {cpin}
cmain22 main22 0 {cpin}
cmain21 main21 0 {cpin}
cmain20 main20 0 {cpin}
cmain19 main19 0 {cpin}
cmain18 main18 0 {cpin}
cmain17 main17 0 {cpin}
cmain16 main16 0 {cpin}
cmain15 main15 0 {cpin}
cmain14 main14 0 {cpin}
cmain13 main13 0 {cpin}
cmain12 main12 0 {cpin}
cmain11 main11 0 {cpin}
cmain10 main10 0 {cpin}
cmain9 main9 0 {cpin}
cmain8 main8 0 {cpin}
cmain7 main7 0 {cpin}
cmain6 main6 0 {cpin}
cmain5 main5 0 {cpin}
cmain4 main4 0 {cpin}
cmain3 main3 0 {cpin}
cmain2 main2 0 {cpin}
cmain1 main1 0 {cpin}
cmain0 main0 0 {cpin}

.control
set num_threads=1
save i(vdvdd) code4 code3 code2 code1 code0
tran 0.2n 16.4u

* mean over 32 clocks once the loop runs, and the reset state before the first release
let idvdd = -i(vdvdd)
let mean = -1
let idle = -1
meas tran mean avg idvdd from=3.90625u to=16.40625u
meas tran idle avg idvdd from=100n to=700n
if mean <= 0 | idle <= 0
  echo "logic_current_ua = -1"
  echo "logic_reset_current_ua = -1"
  quit 1
end
let mean_ua = mean * 1e6
let idle_ua = idle * 1e6
echo "logic_current_ua = $&mean_ua"
echo "logic_reset_current_ua = $&idle_ua"
.endc
.end
