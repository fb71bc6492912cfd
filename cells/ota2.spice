* ota2: second integrator amplifier, two-stage Miller, low-Vt PMOS input
.subckt ota2 inp inn outp outn vcm ibias vdd vss

* PMOS current sources use the same 8/2 unit as ota1, so mirror ratios hold
* across the width bins of the models.

* bias diode, 2 units of 2.5 uA
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2

* tail, fixed unit
xmt0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, CMFB unit
xmtc tail cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, 0.17 pF a side against C2 of 1.95 pF, well on vdd as in ota1
xm1p n1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm1n n1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* first-stage loads, 2.5 uA, ota1's current density
xm3pa n1p nb s3pa vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xm3pb s3pa nb s3pb vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xm3pc s3pb nb s3pc vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xm3pd s3pc nb vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xm3na n1n nb s3na vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xm3nb s3na nb s3nb vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xm3nc s3nb nb s3nc vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xm3nd s3nc nb vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58

* load bias, 1 unit into a copy of one load stack
xmpb nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnba nb nb snba vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xmnbb snba nb snbb vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xmnbc snbb nb snbc vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58
xmnbd snbc nb vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=20 ad=1.89 as=1.89 pd=13.58 ps=13.58

* second stage, gm/Id 17 at 31 uA
xm2p outp n1p vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2n outn n1n vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* second-stage loads, 12 units
xm4p outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12
xm4n outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12

* Miller compensation, 4 kOhm and 0.35 pF
xrzp n1p zp vss sky130_fd_pr__res_high_po_0p69 l=7.37
xrzn n1n zn vss sky130_fd_pr__res_high_po_0p69 l=7.37
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08

* output common-mode sense, 430 kOhm and 53 fF
xrcp outp cms vss sky130_fd_pr__res_high_po_0p35 l=430
xrcn outn cms vss sky130_fd_pr__res_high_po_0p35 l=430
xccmp outp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccmn outn cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CMFB error amplifier into the tail, as in ota1
xmct ctail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xms ds cms ctail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr dn vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diodes, matched drain voltages
xmds ds ds vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn dn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror back to the tail unit
xmn2 cmp dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp cmp cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ota2
