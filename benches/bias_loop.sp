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
let t = h/(1 - h)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let fu = 0
let phu = -1e3
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=$&fu
let pm_deg = 180 + phu
if fu <= 0
  let pm_deg = -999
end
let t0 = tmag[0]
echo "dc loop gain $&t0, unity gain at $&fu Hz"
echo "pm_deg = $&pm_deg"
.endc
.end
