bias_startup: bias_gen with its real loads from a 10 us supply ramp
vsup vsups 0 pwl(0 0 10u {vdd})
rsup vsups vdd 1
vcms vcms 0 0.6
rcm vcms vcm 1k

* bias_gen on its own supply branch, for its current
vbias vdd vddb 0
xdut vcm ib1 ib2 ibd ibf vddb 0 bias_gen

* main DAC, 14 units a side through their switches, virtual grounds held at vcm
xarray ibd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 vdd 0 main_dac_array
xsw0 vdd d0 vgp vgn vdd 0 main_dac_switch
xsw1 vdd d1 vgp vgn vdd 0 main_dac_switch
xsw2 vdd d2 vgp vgn vdd 0 main_dac_switch
xsw3 vdd d3 vgp vgn vdd 0 main_dac_switch
xsw4 vdd d4 vgp vgn vdd 0 main_dac_switch
xsw5 vdd d5 vgp vgn vdd 0 main_dac_switch
xsw6 vdd d6 vgp vgn vdd 0 main_dac_switch
xsw7 vdd d7 vgp vgn vdd 0 main_dac_switch
xsw8 vdd d8 vgp vgn vdd 0 main_dac_switch
xsw9 vdd d9 vgp vgn vdd 0 main_dac_switch
xsw10 vdd d10 vgp vgn vdd 0 main_dac_switch
xsw11 vdd d11 vgp vgn vdd 0 main_dac_switch
xsw12 vdd d12 vgp vgn vdd 0 main_dac_switch
xsw13 vdd d13 vgp vgn vdd 0 main_dac_switch
xsw14 0 d14 vgp vgn vdd 0 main_dac_switch
xsw15 0 d15 vgp vgn vdd 0 main_dac_switch
xsw16 0 d16 vgp vgn vdd 0 main_dac_switch
xsw17 0 d17 vgp vgn vdd 0 main_dac_switch
xsw18 0 d18 vgp vgn vdd 0 main_dac_switch
xsw19 0 d19 vgp vgn vdd 0 main_dac_switch
xsw20 0 d20 vgp vgn vdd 0 main_dac_switch
xsw21 0 d21 vgp vgn vdd 0 main_dac_switch
xsw22 0 d22 vgp vgn vdd 0 main_dac_switch
xsw23 0 d23 vgp vgn vdd 0 main_dac_switch
xsw24 0 d24 vgp vgn vdd 0 main_dac_switch
xsw25 0 d25 vgp vgn vdd 0 main_dac_switch
xsw26 0 d26 vgp vgn vdd 0 main_dac_switch
xsw27 0 d27 vgp vgn vdd 0 main_dac_switch
vvgp vgp 0 0.6
vvgn vgn 0 0.6

* fast DAC at mid-scale, summing node and second-integrator inputs held at vcm
xfast ibf 0 0 0 vdd vdd vdd vdd sp sn vg2p vg2n vdd 0 fast_dac
vsp sp 0 0.6
vsn sn 0 0.6
vvg2p vg2p 0 0.6
vvg2n vg2n 0 0.6

* both amplifiers at a gain of -4 about vcm, for their bias diodes and mirror gates
xota1 a1p a1n o1p o1n vcm ib1 vdd 0 ota1
ra1p vcm a1p 50k
ra1n vcm a1n 50k
rf1p o1n a1p 200k
rf1n o1p a1n 200k
cf1p o1n a1p 2p
cf1n o1p a1n 2p
xota2 a2p a2n o2p o2n vcm ib2 vdd 0 ota2
ra2p vcm a2p 50k
ra2n vcm a2n 50k
rf2p o2n a2p 200k
rf2n o2p a2n 200k
cf2p o2n a2p 2p
cf2n o2p a2n 2p

.save v(vdd) v(xdut.x) i(vsup) i(vbias) i(vvgp) i(vvgn) i(vsp) i(vsn) i(vvg2p) i(vvg2n)
.save @r.xdut.xrref.x0.rbody[i] @r.xfast.xrkp0.x0.rbody[i] @r.xfast.xrkn0.x0.rbody[i]

.control
set num_threads=1
tran 5n 150u 0 20n
let tramp = 10e-6

* reference, main DAC full scale and fast DAC full scale (both branches, sinks added back)
let iref = @r.xdut.xrref.x0.rbody[i]
let imain = i(vvgp) + i(vvgn)
let ifast = i(vsp) + i(vsn) + i(vvg2p) + i(vvg2n) + @r.xfast.xrkp0.x0.rbody[i] + @r.xfast.xrkn0.x0.rbody[i]
let n = length(iref)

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
meas tran isup avg i(vsup) from=140u to=150u
let isup_ua = -isup * 1e6
let ibias = 0
meas tran ibias avg i(vbias) from=140u to=150u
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
