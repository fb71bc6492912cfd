modulator_dc: whole modulator on transistors from railed integrators, recovery and mean of 128 codes at a DC input
.include "$ROOT/benches/modulator_fixture.spice"

* Both integrators start railed against the input, 1.2 V differential each, so one run gives
* the recovery from overload and then the settled mean.
.param rail={-sgn(dc_fs)}
.ic v(xdut.x1p)={0.6+0.6*rail} v(xdut.x1n)={0.6-0.6*rail} v(xdut.x2p)={0.6+0.6*rail} v(xdut.x2n)={0.6-0.6*rail}
.ic v(xdut.vgp)=0.6 v(xdut.vgn)=0.6 v(xdut.vg2p)=0.6 v(xdut.vg2n)=0.6

* codes before the averaged ones, the 128 averaged, and any run on after them (a long run
* that checks the window against the settled mean)
.param settle=24
.param extra=0
.csparam settle={settle}
.csparam extra={extra}
.csparam t_stop={(3+settle+128+extra+0.5)*ts}

* solver tolerance, tightened by make tolerance
.param solver_reltol=2e-3
.csparam solver_reltol={solver_reltol}

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(dvdd) v(fs) i(vsup) i(vdsup)
* KLU and the default truncation tolerance for the bridges keep the run short; XSPICE would
* otherwise cut trtol to 1 and double the time points
option klu
set reltol_run = $&solver_reltol
option reltol=$reltol_run abstol=1e-11 vntol=1e-5
option xtrtol=7
tran 10n $&t_stop 0 40n

* Code k is registered at the falling edge of period k after reset (the first new one at
* 3 Ts) and read 200 ns later. The mean runs over whole periods from 100 ns after the
* first averaged code's edge.
let ts = 390.625e-9
let codeval = (16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / v(dvdd)
let last_railed = -1
let k = 0
set line = "codes:"
while k < settle + 128 + extra
  let tk = (3 + k) * ts + 200e-9
  meas tran ck find codeval at=$&tk
  let ckr = floor(ck + 0.5)
  if ((ckr < 0.5) | (ckr > 27.5)) & (k < settle)
    let last_railed = k
  end
  set line = "$line $&ckr"
  let k = k + 1
end
echo "$line"

let mean_from = (3 + settle) * ts + 100e-9
let mean_to = mean_from + 128 * ts
.include "$ROOT/benches/measure/mean_code.spice"
meas tran ivdd avg i(vsup) from=$&mean_from to=$&mean_to
meas tran idvdd avg i(vdsup) from=$&mean_from to=$&mean_to
let supply = -1e3 * (ivdd + idvdd)
let recovery = last_railed + 1
let first_edge = 3 + settle
echo "reltol $reltol_run"
echo "recovery_clocks = $&recovery"
echo "supply_ma = $&supply"
echo "first_code_edge = $&first_edge"
.endc
.end
