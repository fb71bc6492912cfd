bias_gen: reference current and loop phase margin
vsup vdd 0 {vdd}
vcms vcms 0 dc 0.6 ac 1
rcm vcms vcm 1k

xdut vcm ib1 ib2 ibd ibf vdd 0 bias_gen

* consumers' diode-connected PMOS
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl3 ibd ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl4 ibf ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
