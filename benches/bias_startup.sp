bias_startup: bias_gen with its real loads from a 10 us supply ramp
vsup vsups 0 pwl(0 0 10u {vdd})
rsup vsups vdd 1
vcms vcms 0 0.6
rcm vcms vcm 1k

* bias_gen on its own supply branch, for its current
vbias vdd vddb 0
xdut vcm ib1 ib2 ibd ibf vddb 0 bias_gen

.include "$ROOT/benches/bias_loads.spice"

.save v(vdd) v(xdut.x) i(vsup) i(vbias) i(vvgp) i(vvgn) i(vsp) i(vsn) i(vvg2p) i(vvg2n)
.save @r.xdut.xrref.x0.rbody[i] @r.xfast.xrkp0.x0.rbody[i] @r.xfast.xrkn0.x0.rbody[i]

.control
set num_threads=1
tran 5n 70u 0 20n
let tramp = 10e-6

* reference, main DAC full scale and fast DAC full scale (both branches, sinks added back)
let iref = @r.xdut.xrref.x0.rbody[i]
let imain = i(vvgp) + i(vvgn)
let ifast = i(vsp) + i(vsn) + i(vvg2p) + i(vvg2n) + @r.xfast.xrkp0.x0.rbody[i] + @r.xfast.xrkn0.x0.rbody[i]
let n = length(iref)
* currents against time for the datasheet's power-up plot
wrdata bias_currents.txt iref imain ifast

* settling of each, last time outside 1 % of the value at the end of the run
let iref_end = iref[n-1]
let err = abs(iref - iref_end) / iref_end
let tlast = 1
meas tran tlast when err=0.01 cross=last
let settle_ref_us = (tlast - tramp) * 1e6
let imain_end = imain[n-1]
let err = abs(imain - imain_end) / imain_end
let tlast = 1
meas tran tlast when err=0.01 cross=last
let settle_main_us = (tlast - tramp) * 1e6
let ifast_end = ifast[n-1]
let err = abs(ifast - ifast_end) / ifast_end
let tlast = 1
meas tran tlast when err=0.01 cross=last
let settle_fast_us = (tlast - tramp) * 1e6

let settle_ref_us = max(settle_ref_us, 0)
let settle_main_us = max(settle_main_us, 0)
let settle_fast_us = max(settle_fast_us, 0)
let settle_us = max(max(settle_ref_us, settle_main_us), settle_fast_us)
if (iref_end < 1e-6) | (imain_end < 1e-6) | (ifast_end < 1e-6)
  let settle_us = 999
end

* full scale against 0.6 V / Rin, Rin matched to the reference resistor
let vx_end = v(xdut.x)[n-1]
let ifs_ideal = 0.6 * iref_end / vx_end
let main_fs_err_pct = 100 * (imain_end / ifs_ideal - 1)
let fast_ratio = ifast_end / imain_end

* main DAC full scale 20 us after the ramp
let t20 = tramp + 20e-6
meas tran imain20 find imain at=$&t20
let main_fs_20us_pct = 100 * (imain20 / imain_end - 1)

let isup = 0
meas tran isup avg i(vsup) from=60u to=70u
let isup_ua = -isup * 1e6
let ibias = 0
meas tran ibias avg i(vbias) from=60u to=70u
let bias_own_ua = ibias * 1e6
let iref_ua = iref_end * 1e6
let main_fs_ua = imain_end * 1e6
let fast_fs_ua = ifast_end * 1e6
echo "supply current with the loads $&isup_ua uA"
echo "ref_settle_us = $&settle_ref_us"
echo "main_settle_us = $&settle_main_us"
echo "fast_settle_us = $&settle_fast_us"
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "main_fs_ua = $&main_fs_ua"
echo "main_fs_err_pct = $&main_fs_err_pct"
echo "main_fs_20us_pct = $&main_fs_20us_pct"
echo "fast_fs_ua = $&fast_fs_ua"
echo "fast_ratio = $&fast_ratio"
echo "bias_own_ua = $&bias_own_ua"
.endc
.end
