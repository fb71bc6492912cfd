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
let ref = @r.xdut.xrref.x0.rbody[i]
let main = i(vvgp) + i(vvgn)
let fast = i(vsp) + i(vsn) + i(vvg2p) + i(vvg2n) + @r.xfast.xrkp0.x0.rbody[i] + @r.xfast.xrkn0.x0.rbody[i]
let n = length(ref)
* currents against time for the datasheet's power-up plot
wrdata bias_currents.txt ref main fast

* settling of each from the end of the ramp, to 1 % of its value at the end of the run
let settle_from = tramp
let settle_band = 0.01
let settle_floor = 1e-6
set settle_names = ( ref main fast )
.include "$ROOT/benches/measure/settle_time.spice"
let iref_end = ref[n-1]
let imain_end = main[n-1]
let ifast_end = fast[n-1]

* full scale against 0.6 V / Rin, Rin matched to the reference resistor
let vx_end = v(xdut.x)[n-1]
let ifs_ideal = 0.6 * iref_end / vx_end
let main_fs_err_pct = 100 * (imain_end / ifs_ideal - 1)
let fast_ratio = ifast_end / imain_end

* main DAC full scale 20 us after the ramp
let t20 = tramp + 20e-6
meas tran imain20 find main at=$&t20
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
echo "iref_ua = $&iref_ua"
echo "main_fs_ua = $&main_fs_ua"
echo "main_fs_err_pct = $&main_fs_err_pct"
echo "main_fs_20us_pct = $&main_fs_20us_pct"
echo "fast_fs_ua = $&fast_fs_ua"
echo "fast_ratio = $&fast_ratio"
echo "bias_own_ua = $&bias_own_ua"
.endc
.end
