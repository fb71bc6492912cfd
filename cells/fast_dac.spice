* fast DAC, 7 units with a summing-node and a second-integrator branch each

.subckt fast_dac_unit sel sp sn vg2p vg2n vbp vbc vdd vss
* driver, crosses low
xdn1 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ strong pull-down
xdp1 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
xdn2 seld selb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdp2 seld selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* summing-node branch, 0.5 uA
xssrc0 sa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.33 l=19 ad=0.6757 as=0.6757 pd=5.24 ps=5.24  $ 7/6 of the integrator unit
xssrc1 sc vbp sa vdd sky130_fd_pr__pfet_01v8_lvt w=2.33 l=19 ad=0.6757 as=0.6757 pd=5.24 ps=5.24
xscas sd vbc sc vdd sky130_fd_pr__pfet_01v8_lvt w=4.67 l=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92
xsswn sn selb sd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sel high subtracts
xsswp sp seld sd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second-integrator branch, 0.4286 uA
xisrc0 ia vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 76 um2, 0.4% sigma
xisrc1 ic vbp ia vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=19 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicas id vbc ic vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiswn vg2n selb id vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiswp vg2p seld id vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fast_dac_unit

.subckt fast_dac ib sel0 sel1 sel2 sel3 sel4 sel5 sel6 sp sn vg2p vg2n vdd vss

* reference, 7 integrator units wide
xref0 r1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=19 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 3 uA
xref1 rc vbp r1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=19 ad=4.06 as=4.06 pd=28.58 ps=28.58
xrefcas vbp ib rc vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xrlev vbp ib vss sky130_fd_pr__res_high_po_0p69 l=105  $ 50k, 0.15 V source Vds margin
cvbp vbp vss 0.1p  $ wire estimate
cvbc ib vss 0.1p  $ wire estimate

* second-integrator common-mode return, 1.5 uA a side
xrkp0 vg2p kp0 vss sky130_fd_pr__res_high_po_0p69 l=211.2  $ 4 x 100k
xrkp1 kp0 kp1 vss sky130_fd_pr__res_high_po_0p69 l=211.2
xrkp2 kp1 kp2 vss sky130_fd_pr__res_high_po_0p69 l=211.2
xrkp3 kp2 vss vss sky130_fd_pr__res_high_po_0p69 l=211.2
xrkn0 vg2n kn0 vss sky130_fd_pr__res_high_po_0p69 l=211.2  $ 4 x 100k
xrkn1 kn0 kn1 vss sky130_fd_pr__res_high_po_0p69 l=211.2
xrkn2 kn1 kn2 vss sky130_fd_pr__res_high_po_0p69 l=211.2
xrkn3 kn2 vss vss sky130_fd_pr__res_high_po_0p69 l=211.2

* units
xu0 sel0 sp sn vg2p vg2n vbp ib vdd vss fast_dac_unit
xu1 sel1 sp sn vg2p vg2n vbp ib vdd vss fast_dac_unit
xu2 sel2 sp sn vg2p vg2n vbp ib vdd vss fast_dac_unit
xu3 sel3 sp sn vg2p vg2n vbp ib vdd vss fast_dac_unit
xu4 sel4 sp sn vg2p vg2n vbp ib vdd vss fast_dac_unit
xu5 sel5 sp sn vg2p vg2n vbp ib vdd vss fast_dac_unit
xu6 sel6 sp sn vg2p vg2n vbp ib vdd vss fast_dac_unit
.ends fast_dac
