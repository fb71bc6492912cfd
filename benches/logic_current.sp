logic current: routed adc_logic on the kit's cells, DVDD current over a model tone record
* scripts/logic_netlist.py writes both includes from the flow's results and tests/cases/logic_levels.txt
.include "$ROOT/build/logic_current/adc_logic.spice"
.include "$ROOT/build/logic_current/logic_levels.spice"

.param ts=390.625n
.param clocks=2
.param first_code=3

* supply
vdsup dvdd 0 {dvdd}

* clock and reset as in the modulator benches: falling at 2 ns + k Ts, reset released at 0.2 Ts,
* first new code at falling edge 3
vclk_src clk_s 0 pulse({dvdd} 0 2n 1n 1n {ts/2-1n} {ts})
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 {0.2*ts} 0 {0.2*ts+1n} {dvdd})
rrst rst_s rst_n 50

xdut clk rst_n code4 code3 code2 code1 code0
+ fast_sel6 fast_sel5 fast_sel4 fast_sel3 fast_sel2 fast_sel1 fast_sel0
+ main_sel27 main_sel26 main_sel25 main_sel24 main_sel23 main_sel22 main_sel21 main_sel20 main_sel19 main_sel18
+ main_sel17 main_sel16 main_sel15 main_sel14 main_sel13 main_sel12 main_sel11 main_sel10 main_sel9 main_sel8
+ main_sel7 main_sel6 main_sel5 main_sel4 main_sel3 main_sel2 main_sel1 main_sel0
+ therm6 therm5 therm4 therm3 therm2 therm1 therm0 dvdd 0 adc_logic

* output loads, 10 fF each as in the flow's constraints
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cfast6 fast_sel6 0 10f
cfast5 fast_sel5 0 10f
cfast4 fast_sel4 0 10f
cfast3 fast_sel3 0 10f
cfast2 fast_sel2 0 10f
cfast1 fast_sel1 0 10f
cfast0 fast_sel0 0 10f
cmain27 main_sel27 0 10f
cmain26 main_sel26 0 10f
cmain25 main_sel25 0 10f
cmain24 main_sel24 0 10f
cmain23 main_sel23 0 10f
cmain22 main_sel22 0 10f
cmain21 main_sel21 0 10f
cmain20 main_sel20 0 10f
cmain19 main_sel19 0 10f
cmain18 main_sel18 0 10f
cmain17 main_sel17 0 10f
cmain16 main_sel16 0 10f
cmain15 main_sel15 0 10f
cmain14 main_sel14 0 10f
cmain13 main_sel13 0 10f
cmain12 main_sel12 0 10f
cmain11 main_sel11 0 10f
cmain10 main_sel10 0 10f
cmain9 main_sel9 0 10f
cmain8 main_sel8 0 10f
cmain7 main_sel7 0 10f
cmain6 main_sel6 0 10f
cmain5 main_sel5 0 10f
cmain4 main_sel4 0 10f
cmain3 main_sel3 0 10f
cmain2 main_sel2 0 10f
cmain1 main_sel1 0 10f
cmain0 main_sel0 0 10f

* Averages run over whole periods: the clock alone over the period after reset release, while
* the synchronizer still holds the core in reset, and the logic from just before the first new
* code's edge. They come from the charge at both ends, because meas avg leaves out the part of the
* window after its last time point, which read 8 % high over two clocks.
.csparam clock_count={clocks}
.csparam t_clock={0.25*ts}
.csparam t_clock_end={1.25*ts}
.csparam t_start={first_code*ts}
.csparam t_stop={(first_code+clocks)*ts}
.csparam t_end={(first_code+clocks)*ts+1n}

.control
set num_threads=1
save i(vdsup) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(main_sel27) v(main_sel26) v(main_sel25) v(main_sel24) v(main_sel23) v(main_sel22) v(main_sel21)
+ v(main_sel20) v(main_sel19) v(main_sel18) v(main_sel17) v(main_sel16) v(main_sel15) v(main_sel14)
+ v(main_sel13) v(main_sel12) v(main_sel11) v(main_sel10) v(main_sel9) v(main_sel8) v(main_sel7)
+ v(main_sel6) v(main_sel5) v(main_sel4) v(main_sel3) v(main_sel2) v(main_sel1) v(main_sel0)
option klu
* At the modulator decks' reltol of 2e-3 ngspice steps across clock edges. The mean over four
* clocks read 8 % above a run at reltol 3e-5, and with trtol 1 it agreed, but the unit selection
* went wrong at clock 23 of 64. At reltol 1e-4 the mean agrees within 0.1 % and 32 clocks ran
* without an output error. Bypass (unchanged transistors not evaluated again) moved the mean at
* reltol 2e-3 by less than 0.01 %.
option reltol=1e-4 abstol=1e-12 vntol=1e-6 bypass=1
tran 1n $&t_end 0 100n
let charge = integ(i(vdsup))
meas tran charge_clock find charge at=$&t_clock
meas tran charge_clock_end find charge at=$&t_clock_end
meas tran charge_start find charge at=$&t_start
meas tran charge_stop find charge at=$&t_stop
let clock_ua = -1e6 * (charge_clock_end - charge_clock) / ($&t_clock_end - $&t_clock)
let dvdd_ua = -1e6 * (charge_stop - charge_start) / ($&t_stop - $&t_start)
wrdata supply.txt i(vdsup)
wrdata outputs.txt v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(main_sel27) v(main_sel26) v(main_sel25) v(main_sel24) v(main_sel23) v(main_sel22) v(main_sel21)
+ v(main_sel20) v(main_sel19) v(main_sel18) v(main_sel17) v(main_sel16) v(main_sel15) v(main_sel14)
+ v(main_sel13) v(main_sel12) v(main_sel11) v(main_sel10) v(main_sel9) v(main_sel8) v(main_sel7)
+ v(main_sel6) v(main_sel5) v(main_sel4) v(main_sel3) v(main_sel2) v(main_sel1) v(main_sel0)
echo "clocks = $&clock_count"
echo "clock_ua = $&clock_ua"
echo "dvdd_ua = $&dvdd_ua"
.endc
.end
