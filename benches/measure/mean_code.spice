* mean output code over the 128 clock periods from mean_from to mean_to, against 14 + 28 v(fs)

* window check
let mean_periods = -1
let mean_periods = (mean_to - mean_from)/390.625e-9
let mean_ok = 0
if abs(mean_periods - 128) < 1e-3
  let mean_ok = 1
end
if mean_ok = 0
  echo "mean_code: the window is not 128 clock periods"
  quit 1
end

* The measures start from values they can never return, because a failed measure leaves
* its vector as it was and a missing vector reads as false in every test below.
let raw_mean_code = -1
let raw_dc_fs = -1
let mean_codeval = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(dvdd)
meas tran raw_mean_code avg mean_codeval from=$&mean_from to=$&mean_to
meas tran raw_dc_fs find v(fs) at=$&mean_from
if (raw_mean_code >= 0) & (raw_mean_code <= 28) & (raw_dc_fs >= -0.5) & (raw_dc_fs <= 0.5)
  let mean_ok = 2
end
if mean_ok < 2
  echo "mean_code: mean code or dc_fs not measured"
  quit 1
end

let mean_code = raw_mean_code
let ideal_code = 14 + 28*raw_dc_fs
let mean_error_pct = 100*abs(mean_code - ideal_code)/28
echo "mean_code = $&mean_code"
echo "ideal_code = $&ideal_code"
echo "mean_error_pct = $&mean_error_pct"
