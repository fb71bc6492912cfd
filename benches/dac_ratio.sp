dac_ratio: fast DAC branch currents against the main DAC unit current, static operating point
vsup vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 100
xbias vcm ib1 ib2 ibd ibf vdd 0 bias_gen
vl1 vdd ib1 0.7
vl2 vdd ib2 0.7

* main DAC at mid-scale, both sides of each unit into one held node through its own ammeter
xarray ibd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 vdd 0 main_dac_array
xsw0 0 vdd d0 m0 m0 vdd 0 main_dac_switch
vm0 m0 hold 0
xsw1 vdd vdd d1 m1 m1 vdd 0 main_dac_switch
vm1 m1 hold 0
xsw2 vdd vdd d2 m2 m2 vdd 0 main_dac_switch
vm2 m2 hold 0
xsw3 vdd vdd d3 m3 m3 vdd 0 main_dac_switch
vm3 m3 hold 0
xsw4 vdd vdd d4 m4 m4 vdd 0 main_dac_switch
vm4 m4 hold 0
xsw5 vdd vdd d5 m5 m5 vdd 0 main_dac_switch
vm5 m5 hold 0
xsw6 vdd vdd d6 m6 m6 vdd 0 main_dac_switch
vm6 m6 hold 0
xsw7 vdd vdd d7 m7 m7 vdd 0 main_dac_switch
vm7 m7 hold 0
xsw8 vdd vdd d8 m8 m8 vdd 0 main_dac_switch
vm8 m8 hold 0
xsw9 vdd vdd d9 m9 m9 vdd 0 main_dac_switch
vm9 m9 hold 0
xsw10 vdd vdd d10 m10 m10 vdd 0 main_dac_switch
vm10 m10 hold 0
xsw11 vdd vdd d11 m11 m11 vdd 0 main_dac_switch
vm11 m11 hold 0
xsw12 vdd vdd d12 m12 m12 vdd 0 main_dac_switch
vm12 m12 hold 0
xsw13 vdd vdd d13 m13 m13 vdd 0 main_dac_switch
vm13 m13 hold 0
xsw14 vdd vdd d14 m14 m14 vdd 0 main_dac_switch
vm14 m14 hold 0
xsw15 0 vdd d15 m15 m15 vdd 0 main_dac_switch
vm15 m15 hold 0
xsw16 0 vdd d16 m16 m16 vdd 0 main_dac_switch
vm16 m16 hold 0
xsw17 0 vdd d17 m17 m17 vdd 0 main_dac_switch
vm17 m17 hold 0
xsw18 0 vdd d18 m18 m18 vdd 0 main_dac_switch
vm18 m18 hold 0
xsw19 0 vdd d19 m19 m19 vdd 0 main_dac_switch
vm19 m19 hold 0
xsw20 0 vdd d20 m20 m20 vdd 0 main_dac_switch
vm20 m20 hold 0
xsw21 0 vdd d21 m21 m21 vdd 0 main_dac_switch
vm21 m21 hold 0
xsw22 0 vdd d22 m22 m22 vdd 0 main_dac_switch
vm22 m22 hold 0
xsw23 0 vdd d23 m23 m23 vdd 0 main_dac_switch
vm23 m23 hold 0
xsw24 0 vdd d24 m24 m24 vdd 0 main_dac_switch
vm24 m24 hold 0
xsw25 0 vdd d25 m25 m25 vdd 0 main_dac_switch
vm25 m25 hold 0
xsw26 0 vdd d26 m26 m26 vdd 0 main_dac_switch
vm26 m26 hold 0
xsw27 0 vdd d27 m27 m27 vdd 0 main_dac_switch
vm27 m27 hold 0
vhold hold 0 0.6

* Fast DAC at the reset code with its four outputs held at 0 V, so that its internal
* common-mode resistors carry nothing and the ammeters read the branches alone
xfast ibf vdd vdd vdd vdd 0 0 0 vdd sp sn vg2p vg2n vdd 0 fast_dac
vsp sp 0 0
vsn sn 0 0
vg2p vg2p 0 0
vg2n vg2n 0 0

.nodeset v(xbias.pg)={vdd-0.8} v(xbias.nd)=0.65 v(xbias.ng)=0.7 v(xbias.x)=0.6 v(xbias.a1)=0.63
.nodeset v(d0)=0.62 v(d1)=0.62 v(d2)=0.62 v(d3)=0.62 v(d4)=0.62 v(d5)=0.62 v(d6)=0.62 v(d7)=0.62 v(d8)=0.62 v(d9)=0.62 v(d10)=0.62 v(d11)=0.62 v(d12)=0.62 v(d13)=0.62 v(d14)=0.62 v(d15)=0.62 v(d16)=0.62 v(d17)=0.62 v(d18)=0.62 v(d19)=0.62 v(d20)=0.62 v(d21)=0.62 v(d22)=0.62 v(d23)=0.62 v(d24)=0.62 v(d25)=0.62 v(d26)=0.62 v(d27)=0.62

.control
set num_threads=1
op

* design ratios of a fast unit's branches to a main unit: 0.5357 and 0.5 uA against 12/28 uA
let main_unit = 0
let main_unit = (i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vm7) + i(vm8) + i(vm9) + i(vm10) + i(vm11) + i(vm12) + i(vm13) + i(vm14) + i(vm15) + i(vm16) + i(vm17) + i(vm18) + i(vm19) + i(vm20) + i(vm21) + i(vm22) + i(vm23) + i(vm24) + i(vm25) + i(vm26) + i(vm27)) / 28
set ratio_name = kf2_error_pct
let ratio_num = (i(vg2p) + i(vg2n)) / 7
let ratio_den = main_unit
let ratio_design = 1.25
.include "$ROOT/benches/measure/current_ratio.spice"
set ratio_name = k0_error_pct
let ratio_num = (i(vsp) + i(vsn)) / 7
let ratio_den = main_unit
let ratio_design = 1.1667
.include "$ROOT/benches/measure/current_ratio.spice"
.endc
.end
