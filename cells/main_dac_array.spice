* main DAC current sources, 28 units and their reference

.subckt main_dac_unit d vbp vbc vdd
xsrc0 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ stack of 8, 1216 um2, 0.1% sigma
xsrc1 s2 vbp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc2 s3 vbp s2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc3 s4 vbp s3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc4 s5 vbp s4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc5 s6 vbp s5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc6 s7 vbp s6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc7 c vbp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas d vbc c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion, 0.1 V drop
.ends main_dac_unit

.subckt main_dac_array ib d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 vdd vss

* reference, 14 units wide
xref0 r1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=19 ad=32.48 as=32.48 pd=224.58 ps=224.58  $ 6 uA, 14 units
xref1 r2 vbp r1 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=19 ad=32.48 as=32.48 pd=224.58 ps=224.58
xref2 r3 vbp r2 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=19 ad=32.48 as=32.48 pd=224.58 ps=224.58
xref3 r4 vbp r3 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=19 ad=32.48 as=32.48 pd=224.58 ps=224.58
xref4 r5 vbp r4 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=19 ad=32.48 as=32.48 pd=224.58 ps=224.58
xref5 r6 vbp r5 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=19 ad=32.48 as=32.48 pd=224.58 ps=224.58
xref6 r7 vbp r6 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=19 ad=32.48 as=32.48 pd=224.58 ps=224.58
xref7 rc vbp r7 vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=19 ad=32.48 as=32.48 pd=224.58 ps=224.58
xrefcas vbp ib rc vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xrlev vbp ib vss sky130_fd_pr__res_high_po_0p69 l=52  $ 25k, 0.15 V source Vds margin
cvbp vbp vss 0.2p  $ wire estimate
cvbc ib vss 0.2p  $ wire estimate

* units
xu0 d0 vbp ib vdd main_dac_unit
xu1 d1 vbp ib vdd main_dac_unit
xu2 d2 vbp ib vdd main_dac_unit
xu3 d3 vbp ib vdd main_dac_unit
xu4 d4 vbp ib vdd main_dac_unit
xu5 d5 vbp ib vdd main_dac_unit
xu6 d6 vbp ib vdd main_dac_unit
xu7 d7 vbp ib vdd main_dac_unit
xu8 d8 vbp ib vdd main_dac_unit
xu9 d9 vbp ib vdd main_dac_unit
xu10 d10 vbp ib vdd main_dac_unit
xu11 d11 vbp ib vdd main_dac_unit
xu12 d12 vbp ib vdd main_dac_unit
xu13 d13 vbp ib vdd main_dac_unit
xu14 d14 vbp ib vdd main_dac_unit
xu15 d15 vbp ib vdd main_dac_unit
xu16 d16 vbp ib vdd main_dac_unit
xu17 d17 vbp ib vdd main_dac_unit
xu18 d18 vbp ib vdd main_dac_unit
xu19 d19 vbp ib vdd main_dac_unit
xu20 d20 vbp ib vdd main_dac_unit
xu21 d21 vbp ib vdd main_dac_unit
xu22 d22 vbp ib vdd main_dac_unit
xu23 d23 vbp ib vdd main_dac_unit
xu24 d24 vbp ib vdd main_dac_unit
xu25 d25 vbp ib vdd main_dac_unit
xu26 d26 vbp ib vdd main_dac_unit
xu27 d27 vbp ib vdd main_dac_unit
.ends main_dac_array
