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
xsw0 vdd vdd d0 vgp vgn vdd 0 main_dac_switch
xsw1 vdd vdd d1 vgp vgn vdd 0 main_dac_switch
xsw2 vdd vdd d2 vgp vgn vdd 0 main_dac_switch
xsw3 vdd vdd d3 vgp vgn vdd 0 main_dac_switch
xsw4 vdd vdd d4 vgp vgn vdd 0 main_dac_switch
xsw5 vdd vdd d5 vgp vgn vdd 0 main_dac_switch
xsw6 vdd vdd d6 vgp vgn vdd 0 main_dac_switch
xsw7 vdd vdd d7 vgp vgn vdd 0 main_dac_switch
xsw8 vdd vdd d8 vgp vgn vdd 0 main_dac_switch
xsw9 vdd vdd d9 vgp vgn vdd 0 main_dac_switch
xsw10 vdd vdd d10 vgp vgn vdd 0 main_dac_switch
xsw11 vdd vdd d11 vgp vgn vdd 0 main_dac_switch
xsw12 vdd vdd d12 vgp vgn vdd 0 main_dac_switch
xsw13 vdd vdd d13 vgp vgn vdd 0 main_dac_switch
xsw14 0 vdd d14 vgp vgn vdd 0 main_dac_switch
xsw15 0 vdd d15 vgp vgn vdd 0 main_dac_switch
xsw16 0 vdd d16 vgp vgn vdd 0 main_dac_switch
xsw17 0 vdd d17 vgp vgn vdd 0 main_dac_switch
xsw18 0 vdd d18 vgp vgn vdd 0 main_dac_switch
xsw19 0 vdd d19 vgp vgn vdd 0 main_dac_switch
xsw20 0 vdd d20 vgp vgn vdd 0 main_dac_switch
xsw21 0 vdd d21 vgp vgn vdd 0 main_dac_switch
xsw22 0 vdd d22 vgp vgn vdd 0 main_dac_switch
xsw23 0 vdd d23 vgp vgn vdd 0 main_dac_switch
xsw24 0 vdd d24 vgp vgn vdd 0 main_dac_switch
xsw25 0 vdd d25 vgp vgn vdd 0 main_dac_switch
xsw26 0 vdd d26 vgp vgn vdd 0 main_dac_switch
xsw27 0 vdd d27 vgp vgn vdd 0 main_dac_switch
xsink vgp vgn 0 main_dac_sink

* fast DAC branch sinks at the second integrator, selects at mid
xfast ib_fast 0 0 0 vdd vdd vdd vdd vdd sp sn vg2p vg2n vdd 0 fast_dac

* DC hold for the operating point only: 10 Gohm across each C1, a pole near 1 Hz
rhold1 vgp x1n 10g
rhold2 vgn x1p 10g
rhold3 vg2p x2n 10g
rhold4 vg2n x2p 10g

.control
set num_threads=1
op
set noise_plus = x1p
set noise_minus = x1n
set noise_source = vdiff_src
.include "$ROOT/benches/measure/band_noise.spice"
.endc
.end
