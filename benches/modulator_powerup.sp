modulator_powerup: whole modulator from a 10 us supply ramp, reset released 25 us after the start
.include "$ROOT/benches/modulator_fixture.spice"

* The reset is released between clock edges once the bias has had 15 us after the ramp.
.param reset_release={64.25*ts}
.csparam vdd_final={vdd}
.csparam dvdd_final={dvdd}

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(fs)
save v(xdut.vgp) v(xdut.vgn)
save @m.xdut.xint1.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xint1.xota.xm1n.msky130_fd_pr__pfet_01v8_lvt[id]
option klu
option reltol=2e-3 abstol=1e-11 vntol=1e-5
option xtrtol=7

* VDD and DVDD ramp from 0 V over 10 us, so every node starts from the unpowered operating
* point. The fixture's supplies are DC, and alter turns them into ramps before the run. Their DC
* value goes to 0 V too, because the operating point takes a source's DC value.
alter @vsup[pwl] = [ 0 0 10e-6 $&vdd_final ]
alter @vsup[dc] = 0
alter @vdsup[pwl] = [ 0 0 10e-6 $&dvdd_final ]
alter @vdsup[dc] = 0
tran 10n 88.8u 0 40n

* the same reading as modulator_railed, 64 clocks later
let ts = 390.625e-9
let tramp = 10e-6
let toff = 64 * ts
let trelease = 64.25 * ts
* the code bridges drive the final dvdd, while v(dvdd) starts at 0 V
let codeval = (16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / dvdd_final

* codes after release, read as in modulator_railed
let last_railed = -1
let k = 0
set line = "codes:"
while k < 160
  let tk = toff + (2 + k) * ts + 200e-9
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
let t1 = toff + 34 * ts + 100e-9
let t2 = t1 + 128 * ts
meas tran mean_code avg codeval from=$&t1 to=$&t2
meas tran dc_fs_applied find v(fs) at=$&t1
if mean_code < 0
  echo "modulator_powerup: mean code not measured"
  quit 1
end
let ideal = 14 + 28 * dc_fs_applied
let error_pct = 100 * abs(mean_code - ideal) / 28
let rail_clocks = last_railed + 1

* first integrator input pair: its current against the value over the averaged codes, from
* 5 us after the ramp (the reference has settled) and from the release, and the virtual
* grounds' common mode from the end of the ramp and from the release
let ipair = @m.xdut.xint1.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xint1.xota.xm1n.msky130_fd_pr__pfet_01v8_lvt[id]
let vgcm = (v(xdut.vgp) + v(xdut.vgn)) / 2
let tbias = tramp + 5e-6
meas tran ipair_run avg ipair from=$&t1 to=$&t2
meas tran ipair_min_bias min ipair from=$&tbias to=$&t2
meas tran ipair_min_run min ipair from=$&trelease to=$&t2
meas tran vgcm_max_ramp max vgcm from=$&tramp to=$&t2
meas tran vgcm_max_run max vgcm from=$&trelease to=$&t2
let ota1_pair_ua = 1e6 * ipair_run
let ota1_pair_min_bias_pct = 100 * ipair_min_bias / ipair_run
let ota1_pair_min_run_pct = 100 * ipair_min_run / ipair_run

echo "mean_code = $&mean_code"
echo "ideal_code = $&ideal"
echo "mean_error_pct = $&error_pct"
echo "rail_clocks = $&rail_clocks"
echo "ota1_pair_ua = $&ota1_pair_ua"
echo "ota1_pair_min_bias_pct = $&ota1_pair_min_bias_pct"
echo "ota1_pair_min_run_pct = $&ota1_pair_min_run_pct"
echo "vg_cm_max_ramp = $&vgcm_max_ramp"
echo "vg_cm_max_run = $&vgcm_max_run"
.endc
.end
