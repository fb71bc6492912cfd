* bias_gen's real loads for the bias benches: main DAC array, fast DAC and both amplifiers
* The decks name the bias outputs ib1, ib2, ibd and ibf, and the analog supply vdd.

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
