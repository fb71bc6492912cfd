modulator_railed: whole modulator from railed integrators, zero input, recovery and mean code
.include "$ROOT/benches/modulator_fixture.spice"

* both integrators railed, 1.2 V differential each, x1 with the sign of rail and x2 with
* that of rail * x2sign
.param x2sign=1
.ic v(xdut.x1p)={0.6+0.6*rail} v(xdut.x1n)={0.6-0.6*rail}
.ic v(xdut.x2p)={0.6+0.6*rail*x2sign} v(xdut.x2n)={0.6-0.6*rail*x2sign}
.ic v(xdut.vgp)=0.6 v(xdut.vgn)=0.6 v(xdut.vg2p)=0.6 v(xdut.vg2n)=0.6

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(dvdd) v(fs)
option klu
option reltol=2e-3 abstol=1e-11 vntol=1e-5
option xtrtol=7
tran 10n 63.4u 0 40n

* code k is read in period k after reset, first at 2 Ts + 200 ns
let ts = 390.625e-9
let codeval = (16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / v(dvdd)
let last_railed = -1
let k = 0
set line = "codes:"
while k < 160
  let tk = (2 + k) * ts + 200e-9
  meas tran ck find codeval at=$&tk
  let ckr = floor(ck + 0.5)
  if (ckr < 0.5) | (ckr > 27.5)
    let last_railed = k
  end
  set line = "$line $&ckr"
  let k = k + 1
end
echo "$line"

* mean of the 128 codes after the first 32
let t1 = 34 * ts + 100e-9
let t2 = t1 + 128 * ts
meas tran mean_code avg codeval from=$&t1 to=$&t2
meas tran dc_fs_applied find v(fs) at=$&t1
if mean_code < 0
  echo "modulator_railed: mean code not measured"
  quit 1
end
let ideal = 14 + 28 * dc_fs_applied
let error_pct = 100 * abs(mean_code - ideal) / 28
let recovery = last_railed + 1
echo "recovery_clocks = $&recovery"
echo "mean_code = $&mean_code"
echo "mean_error_pct = $&error_pct"
.endc
.end
