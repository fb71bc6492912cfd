bias_gen: start-up from a 10 us supply ramp
vsup vsups 0 pwl(0 0 10u {vdd})
rsup vsups vdd 1
vcms vcms 0 0.6
rcm vcms vcm 1k

xdut vcm ib1 ib2 ibd ibf vdd 0 bias_gen

* consumers' diode-connected PMOS
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl3 ibd ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl4 ibf ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

.save v(vdd) @r.xdut.xrref.x0.rbody[i] i(vsup)

.control
set num_threads=1
tran 5n 150u 0 20n
let iref = @r.xdut.xrref.x0.rbody[i]
let n = length(iref)
let ifinal = iref[n-1]
let err = abs(iref - ifinal)/ifinal
let tlast = 1e-3
meas tran tlast when err=0.01 cross=last
let settle_us = (tlast - 10e-6)*1e6
if settle_us < 0
  let settle_us = 0
end
if ifinal < 1e-6
  let settle_us = 999
end
let ilate = 0
meas tran ilate avg iref from=140u to=150u
let iref_ua = ifinal*1e6
let isup = 0
meas tran isup avg i(vsup) from=140u to=150u
let isup_ua = -isup*1e6
echo "supply current $&isup_ua uA, late average Iref $&ilate A"
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
.endc
.end
