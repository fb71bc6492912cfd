modulator_dc: whole modulator on transistors, mean of 128 codes at a DC input
.include "$ROOT/benches/modulator_fixture.spice"

* start near steady operation: the mean integrator states for a DC input u = 2 dc_fs are
* x1 = kf2 u and x2 = (1 + k0 - c1 kf2) u / c2, at 0.3 V differential per unit
.ic v(xdut.x1p)={0.6+0.75*dc_fs} v(xdut.x1n)={0.6-0.75*dc_fs} v(xdut.x2p)={0.6+0.191*dc_fs} v(xdut.x2n)={0.6-0.191*dc_fs}
.ic v(xdut.vgp)=0.6 v(xdut.vgn)=0.6 v(xdut.vg2p)=0.6 v(xdut.vg2n)=0.6

* solver tolerance, tightened by make tolerance
.param solver_reltol=2e-3
.csparam solver_reltol={solver_reltol}

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(dvdd) v(fs) i(vsup) i(vdsup)
* KLU and the default truncation tolerance for the bridges keep the run under 7 minutes;
* XSPICE would otherwise cut trtol to 1 and double the time points
option klu
set reltol_run = $&solver_reltol
option reltol=$reltol_run abstol=1e-11 vntol=1e-5
option xtrtol=7
tran 10n 57.2u 0 40n

* codes change about 50 ns after each falling edge; settle 15 clocks after the
* first new code at 3 Ts, then average 128 whole periods
let ts = 390.625e-9
let t1 = 18 * ts + 100e-9
let t2 = t1 + 128 * ts
let codeval = (16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / v(dvdd)
meas tran mean_code avg codeval from=$&t1 to=$&t2
meas tran ivdd avg i(vsup) from=$&t1 to=$&t2
meas tran idvdd avg i(vdsup) from=$&t1 to=$&t2
meas tran dc_fs_applied find v(fs) at=$&t1

* checks the figures rest on
if mean_code < 0
  echo "modulator_dc: mean code not measured"
  quit 1
end

let ideal = 14 + 28 * dc_fs_applied
let error_pct = 100 * abs(mean_code - ideal) / 28
let supply = -1e3 * (ivdd + idvdd)
echo "reltol $reltol_run"
echo "mean_code = $&mean_code"
echo "ideal_code = $&ideal"
echo "mean_error_pct = $&error_pct"
echo "supply_ma = $&supply"

* the codes themselves, one per period, for the log
let k = 0
set line = "codes:"
while k < 128
  let tk = t1 + (k + 0.5) * ts
  meas tran ck find codeval at=$&tk
  let ckr = floor(ck + 0.5)
  set line = "$line $&ckr"
  let k = k + 1
end
echo "$line"
.endc
.end
