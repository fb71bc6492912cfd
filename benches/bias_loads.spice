* bias_gen's real loads for the bias benches: main DAC array, fast DAC and both amplifiers
* The decks name the bias outputs ib1, ib2, ibd and ibf, and the analog supply vdd.

* main DAC, 14 units a side through their switches, virtual grounds held at vcm
xarray ibd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 vdd 0 main_dac_array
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
vvgp vgp 0 0.6
vvgn vgn 0 0.6

* fast DAC at mid-scale, summing node and second-integrator inputs held at vcm
xfast ibf 0 0 0 vdd vdd vdd vdd vdd sp sn vg2p vg2n vdd 0 fast_dac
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
