* oursplitloopadc modulator top: loop filter, quantizer, DACs, bias and logic

.subckt modulator inp inn vcm vrefp vrefn clk rst_n code4 code3 code2 code1 code0 vdd dvdd vss

* bias
xbias vcm ib_ota1 ib_ota2 ib_dac ib_fast vdd vss bias_gen

* loop filter
xint1 inp inn vgp vgn x1p x1n vcm ib_ota1 vdd vss int1
xint2 x1p x1n vg2p vg2n x2p x2n vcm ib_ota2 vdd vss int2
xsum x1p x1n x2p x2n sp sn vcm vss summer

* quantizer
xquant sp sn vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 vdd vss quantizer

* DAC retiming clock for both DACs' units
xdacclk clk ckr vdd vss dac_clock

* main DAC, unit k to vgn when selected
xarray ib_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 vdd vss main_dac_array
xsw0 msel0 ckr d0 vgp vgn vdd vss main_dac_switch
xsw1 msel1 ckr d1 vgp vgn vdd vss main_dac_switch
xsw2 msel2 ckr d2 vgp vgn vdd vss main_dac_switch
xsw3 msel3 ckr d3 vgp vgn vdd vss main_dac_switch
xsw4 msel4 ckr d4 vgp vgn vdd vss main_dac_switch
xsw5 msel5 ckr d5 vgp vgn vdd vss main_dac_switch
xsw6 msel6 ckr d6 vgp vgn vdd vss main_dac_switch
xsw7 msel7 ckr d7 vgp vgn vdd vss main_dac_switch
xsw8 msel8 ckr d8 vgp vgn vdd vss main_dac_switch
xsw9 msel9 ckr d9 vgp vgn vdd vss main_dac_switch
xsw10 msel10 ckr d10 vgp vgn vdd vss main_dac_switch
xsw11 msel11 ckr d11 vgp vgn vdd vss main_dac_switch
xsw12 msel12 ckr d12 vgp vgn vdd vss main_dac_switch
xsw13 msel13 ckr d13 vgp vgn vdd vss main_dac_switch
xsw14 msel14 ckr d14 vgp vgn vdd vss main_dac_switch
xsw15 msel15 ckr d15 vgp vgn vdd vss main_dac_switch
xsw16 msel16 ckr d16 vgp vgn vdd vss main_dac_switch
xsw17 msel17 ckr d17 vgp vgn vdd vss main_dac_switch
xsw18 msel18 ckr d18 vgp vgn vdd vss main_dac_switch
xsw19 msel19 ckr d19 vgp vgn vdd vss main_dac_switch
xsw20 msel20 ckr d20 vgp vgn vdd vss main_dac_switch
xsw21 msel21 ckr d21 vgp vgn vdd vss main_dac_switch
xsw22 msel22 ckr d22 vgp vgn vdd vss main_dac_switch
xsw23 msel23 ckr d23 vgp vgn vdd vss main_dac_switch
xsw24 msel24 ckr d24 vgp vgn vdd vss main_dac_switch
xsw25 msel25 ckr d25 vgp vgn vdd vss main_dac_switch
xsw26 msel26 ckr d26 vgp vgn vdd vss main_dac_switch
xsw27 msel27 ckr d27 vgp vgn vdd vss main_dac_switch
xsink vgp vgn vss main_dac_sink

* fast DAC into the summing node and the second integrator
xfast ib_fast fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 ckr sp sn vg2p vg2n vdd vss fast_dac

* logic through d_cosim; comparator latches and clock in, kit buffers out
abridge_in [rst_n clk q6 q5 q4 q3 q2 q1 q0] [d_rst_n d_clk d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in
.model logic_in adc_bridge(in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=1e-10 fall_delay=1e-10)
alogic [d_rst_n d_clk d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] [d_c4 d_c3 d_c2 d_c1 d_c0 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_m27 d_m26 d_m25 d_m24 d_m23 d_m22 d_m21 d_m20 d_m19 d_m18 d_m17 d_m16 d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0] logic_core
.model logic_core d_cosim(simulation="$ROOT/build/logic/adc_logic_cosim.so")
abridge_out [d_m0 d_m1 d_m2 d_m3 d_m4 d_m5 d_m6 d_m7 d_m8 d_m9 d_m10 d_m11 d_m12 d_m13 d_m14 d_m15 d_m16 d_m17 d_m18 d_m19 d_m20 d_m21 d_m22 d_m23 d_m24 d_m25 d_m26 d_m27 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6] [bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 bm8 bm9 bm10 bm11 bm12 bm13 bm14 bm15 bm16 bm17 bm18 bm19 bm20 bm21 bm22 bm23 bm24 bm25 bm26 bm27 bf0 bf1 bf2 bf3 bf4 bf5 bf6] logic_out
abridge_code [d_c4 d_c3 d_c2 d_c1 d_c0] [code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.3n t_fall=0.3n)

* DAC select buffers, kit standard cells on the logic supply
xbm0 bm0 vss vss dvdd dvdd msel0 sky130_fd_sc_hd__buf_1
xbm1 bm1 vss vss dvdd dvdd msel1 sky130_fd_sc_hd__buf_1
xbm2 bm2 vss vss dvdd dvdd msel2 sky130_fd_sc_hd__buf_1
xbm3 bm3 vss vss dvdd dvdd msel3 sky130_fd_sc_hd__buf_1
xbm4 bm4 vss vss dvdd dvdd msel4 sky130_fd_sc_hd__buf_1
xbm5 bm5 vss vss dvdd dvdd msel5 sky130_fd_sc_hd__buf_1
xbm6 bm6 vss vss dvdd dvdd msel6 sky130_fd_sc_hd__buf_1
xbm7 bm7 vss vss dvdd dvdd msel7 sky130_fd_sc_hd__buf_1
xbm8 bm8 vss vss dvdd dvdd msel8 sky130_fd_sc_hd__buf_1
xbm9 bm9 vss vss dvdd dvdd msel9 sky130_fd_sc_hd__buf_1
xbm10 bm10 vss vss dvdd dvdd msel10 sky130_fd_sc_hd__buf_1
xbm11 bm11 vss vss dvdd dvdd msel11 sky130_fd_sc_hd__buf_1
xbm12 bm12 vss vss dvdd dvdd msel12 sky130_fd_sc_hd__buf_1
xbm13 bm13 vss vss dvdd dvdd msel13 sky130_fd_sc_hd__buf_1
xbm14 bm14 vss vss dvdd dvdd msel14 sky130_fd_sc_hd__buf_1
xbm15 bm15 vss vss dvdd dvdd msel15 sky130_fd_sc_hd__buf_1
xbm16 bm16 vss vss dvdd dvdd msel16 sky130_fd_sc_hd__buf_1
xbm17 bm17 vss vss dvdd dvdd msel17 sky130_fd_sc_hd__buf_1
xbm18 bm18 vss vss dvdd dvdd msel18 sky130_fd_sc_hd__buf_1
xbm19 bm19 vss vss dvdd dvdd msel19 sky130_fd_sc_hd__buf_1
xbm20 bm20 vss vss dvdd dvdd msel20 sky130_fd_sc_hd__buf_1
xbm21 bm21 vss vss dvdd dvdd msel21 sky130_fd_sc_hd__buf_1
xbm22 bm22 vss vss dvdd dvdd msel22 sky130_fd_sc_hd__buf_1
xbm23 bm23 vss vss dvdd dvdd msel23 sky130_fd_sc_hd__buf_1
xbm24 bm24 vss vss dvdd dvdd msel24 sky130_fd_sc_hd__buf_1
xbm25 bm25 vss vss dvdd dvdd msel25 sky130_fd_sc_hd__buf_1
xbm26 bm26 vss vss dvdd dvdd msel26 sky130_fd_sc_hd__buf_1
xbm27 bm27 vss vss dvdd dvdd msel27 sky130_fd_sc_hd__buf_1
xbf0 bf0 vss vss dvdd dvdd fsel0 sky130_fd_sc_hd__buf_1
xbf1 bf1 vss vss dvdd dvdd fsel1 sky130_fd_sc_hd__buf_1
xbf2 bf2 vss vss dvdd dvdd fsel2 sky130_fd_sc_hd__buf_1
xbf3 bf3 vss vss dvdd dvdd fsel3 sky130_fd_sc_hd__buf_1
xbf4 bf4 vss vss dvdd dvdd fsel4 sky130_fd_sc_hd__buf_1
xbf5 bf5 vss vss dvdd dvdd fsel5 sky130_fd_sc_hd__buf_1
xbf6 bf6 vss vss dvdd dvdd fsel6 sky130_fd_sc_hd__buf_1

* wire estimate, retiming clock line along the 35 units
cwckr ckr vss 100f

* wire estimates, DAC select and code routing from the logic
cwm0 msel0 vss 20f
cwm1 msel1 vss 20f
cwm2 msel2 vss 20f
cwm3 msel3 vss 20f
cwm4 msel4 vss 20f
cwm5 msel5 vss 20f
cwm6 msel6 vss 20f
cwm7 msel7 vss 20f
cwm8 msel8 vss 20f
cwm9 msel9 vss 20f
cwm10 msel10 vss 20f
cwm11 msel11 vss 20f
cwm12 msel12 vss 20f
cwm13 msel13 vss 20f
cwm14 msel14 vss 20f
cwm15 msel15 vss 20f
cwm16 msel16 vss 20f
cwm17 msel17 vss 20f
cwm18 msel18 vss 20f
cwm19 msel19 vss 20f
cwm20 msel20 vss 20f
cwm21 msel21 vss 20f
cwm22 msel22 vss 20f
cwm23 msel23 vss 20f
cwm24 msel24 vss 20f
cwm25 msel25 vss 20f
cwm26 msel26 vss 20f
cwm27 msel27 vss 20f
cwf0 fsel0 vss 20f
cwf1 fsel1 vss 20f
cwf2 fsel2 vss 20f
cwf3 fsel3 vss 20f
cwf4 fsel4 vss 20f
cwf5 fsel5 vss 20f
cwf6 fsel6 vss 20f
.ends modulator
