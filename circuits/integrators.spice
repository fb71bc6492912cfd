* loop-filter integrators: passive networks and the two active-RC stages

* The passive parts sit in their own subcircuits so that a testbench can open the
* loop between the network and the amplifier without a second copy of the sizes.

* Rin 50 kOhm, C1 15.6 pF as nine 1.73 pF units (MIM side limit 30 um)
.subckt int1_rc inp inn vgp vgn x1p x1n vss
xrinp inp vgp vss sky130_fd_pr__res_high_po_1p41 l=215.89
xrinn inn vgn vss sky130_fd_pr__res_high_po_1p41 l=215.89

* metal3 plate on the output side
xc1p1 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1p2 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1p3 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1p4 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1p5 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1p6 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1p7 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1p8 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1p9 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n1 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n2 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n3 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n4 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n5 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n6 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n7 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n8 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
xc1n9 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3

* wire estimates: virtual ground to Rin, DAC and sink
cwvgp vgp vss 40f
cwvgn vgn vss 40f
* wire estimates: output routing plus the metal3 plate of C1 to substrate
cwx1p x1p vss 120f
cwx1n x1n vss 120f
.ends int1_rc

.subckt int1 inp inn vgp vgn x1p x1n vcm ibias vdd vss
xrc inp inn vgp vgn x1p x1n vss int1_rc
xota vgp vgn x1p x1n vcm ibias vdd vss ota1
.ends int1

* R2 200 kOhm, C2 1.95 pF as two 0.975 pF units
.subckt int2_rc x1p x1n vg2p vg2n x2p x2n vss
xr2p x1p vg2p vss sky130_fd_pr__res_high_po_0p69 l=423.53
xr2n x1n vg2n vss sky130_fd_pr__res_high_po_0p69 l=423.53
xc2p1 vg2p x2n sky130_fd_pr__cap_mim_m3_1 w=21.93 l=21.93
xc2p2 vg2p x2n sky130_fd_pr__cap_mim_m3_1 w=21.93 l=21.93
xc2n1 vg2n x2p sky130_fd_pr__cap_mim_m3_1 w=21.93 l=21.93
xc2n2 vg2n x2p sky130_fd_pr__cap_mim_m3_1 w=21.93 l=21.93

* wire estimates: virtual ground to R2 and the fast DAC
cwvg2p vg2p vss 30f
cwvg2n vg2n vss 30f
* wire estimates: output routing plus the metal3 plate of C2
cwx2p x2p vss 50f
cwx2n x2n vss 50f
.ends int2_rc

.subckt int2 x1p x1n vg2p vg2n x2p x2n vcm ibias vdd vss
xrc x1p x1n vg2p vg2n x2p x2n vss int2_rc
xota vg2p vg2n x2p x2n vcm ibias vdd vss ota2
.ends int2
