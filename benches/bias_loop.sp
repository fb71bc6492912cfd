bias_loop: bias_gen reference loop with its real loads, current and phase margin
vsup vdd 0 {vdd}
vcms vcms 0 dc 0.6 ac 1
rcm vcms vcm 1k

xdut vcm ib1 ib2 ibd ibf vdd 0 bias_gen

.include "$ROOT/benches/bias_loads.spice"

.save v(vcm) v(xdut.x) @r.xdut.xrref.x0.rbody[i]

* The amplifier's other input is vcm and the loop has unity feedback,
* so x/vcm = T/(1+T) and the loop gain T follows without opening the loop.
.control
set num_threads=1
op
let iref_ua = @r.xdut.xrref.x0.rbody[i]*1e6
if iref_ua < 1
  let iref_ua = 0
end
echo "iref_ua = $&iref_ua"
ac dec 50 10 1g
let h = v(xdut.x)/v(vcm)
let loop_gain = h/(1 - h)
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "loop gain $&loop_gain_db dB at 10 Hz, unity gain at $&loop_fu_hz Hz"
echo "pm_deg = $&loop_pm_deg"
.endc
.end
