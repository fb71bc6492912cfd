int1_noise: first integrator with its DAC, sinks and bias, input-referred noise in the band
.include "$ROOT/circuits/integrators.spice"
.include "$ROOT/circuits/summer.spice"

vsup vdd 0 {vdd}

* differential input about the common mode, referred to vdiff_src, through the driver's impedance
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 100
vdiff_src diff 0 dc 0 ac 1
rdiff diff 0 1meg
einp_src inp_s vcm_s diff 0 0.5
einn_src inn_s vcm_s diff 0 -0.5
rinp inp_s inp 100
rinn inn_s inn 100

xbias vcm ib_ota1 ib_ota2 ib_dac ib_fast vdd 0 bias_gen
xint1 inp inn vgp vgn x1p x1n vcm ib_ota1 vdd 0 int1

* next stage and summing loads
xint2 x1p x1n vg2p vg2n x2p x2n vcm ib_ota2 vdd 0 int2
xsum x1p x1n x2p x2n sp sn vcm 0 summer

* main DAC at mid-scale, 14 units a side, selects held at the rails
xarray ib_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 vdd 0 main_dac_array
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
xsink vgp vgn 0 main_dac_sink

* fast DAC branch sinks at the second integrator, selects at mid
xfast ib_fast 0 0 0 vdd vdd vdd vdd sp sn vg2p vg2n vdd 0 fast_dac

* DC hold for the operating point only: 10 Gohm across each C1, a pole near 1 Hz
rhold1 vgp x1n 10g
rhold2 vgn x1p 10g
rhold3 vg2p x2n 10g
rhold4 vg2n x2p 10g

.control
set num_threads=1
op
noise v(x1p, x1n) vdiff_src dec 20 20 20k
noise v(x1p, x1n) vdiff_src lin 2 1k 10k
let vrms = noise2.inoise_total
let nv1 = 1e9 * noise3.inoise_spectrum[0]
let nv10 = 1e9 * noise3.inoise_spectrum[1]
let noise_uv = 1e6 * vrms
let noise_dbfs = 20 * log10(vrms / 0.4243)
echo "noise_uv_rms = $&noise_uv"
echo "noise_dbfs = $&noise_dbfs"
echo "noise_nv_10k = $&nv10"
echo "noise_nv_1k = $&nv1"
.endc
.end
