* DAC retiming clock: the falling clock edge, delayed past the logic's output change

.subckt dac_clock clk ckr vdd vss
xs1n n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RC delay of about 2 ns, so the selections from the logic have settled at the units; the
* kit's resistor and capacitor keep it within about 25 % over the corners
xrd n1 n2 vss sky130_fd_pr__res_high_po_0p69 l=105  $ 50k
xcd n2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF
xs2n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.68 ps=3.68

* line driver for the 35 units' clocked tails, about 0.2 pF with wiring
xd1n ckb n4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p ckb n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n ckr ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ckr, high from the delayed falling edge
xd2p ckr ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_clock
