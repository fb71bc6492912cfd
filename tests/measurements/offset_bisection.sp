offset_bisection test: an ideal comparator that switches 3.7 mV above zero
.param threshold=3.7m
.param vos=0
.param vstep=2.5m

vsup vdd 0 1.8
vdp dps 0 {0.6+vos/2+vstep}
vdn dns 0 {0.6-vos/2-vstep}
rinp dps inp 30k
rinn dns inn 30k
boutp outp 0 v = v(inp)-v(inn) > threshold ? v(vdd) : 0
rload outp 0 1meg

.control
set num_threads=1
let tclk = 390.625e-9
alterparam vstep = 0
set offset_param = vos
set offset_out = outp
set offset_supply = vdd
let offset_tstep = 0.2e-9
let offset_tstop = 1.5625e-6
let offset_tmax = 0.5e-9
let offset_decide_at = 4*tclk - 1e-9
let offset_check_at = 3*tclk - 1e-9
.include "$ROOT/benches/measure/offset_bisection.spice"
echo "vos param = $offset_vos"
.endc
.end
