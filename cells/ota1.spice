* ota1: first integrator amplifier, two-stage Miller, low-Vt PMOS input
.subckt ota1 inp inn outp outn vcm ibias vdd vss

* Every PMOS current source is made of the same 8/2 unit, because the kit's
* models bin by width and a 5 um device mirrors about 10% high against a wider one.

* bias diode, 4 units of 2.5 uA
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4

* tail, fixed 3 units
xmt0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
* tail, CMFB unit
xmtc tail cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, 480 um2 for flicker, gm/Id 16
* The pair's well is tied to vdd, not to the tail. Its body effect lifts the
* tail most where the low-Vt threshold is lowest (0.14 V at fs_hot), so the pair
* keeps its Vds while the first-stage output sits at the second stage's gate.
xm1p n1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=3 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm1n n1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=3 ad=46.4 as=46.4 pd=320.58 ps=320.58

* The loads carry 5 uA through 80 um of channel (four 20 um devices, the
* model limit). Low gm/Id (about 8) and 1040 um2 keep their flicker noise
* below the pair's once referred to the input.
xm3pa n1p nb s3pa vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm3pb s3pa nb s3pb vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm3pc s3pb nb s3pc vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm3pd s3pc nb vss vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm3na n1n nb s3na vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm3nb s3na nb s3nb vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm3nc s3nb nb s3nc vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm3nd s3nc nb vss vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* load bias, 2 units into a copy of one load stack
xmpb nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xmnba nb nb snba vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmnbb snba nb snbb vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmnbc snbb nb snbc vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmnbd snbc nb vss vss sky130_fd_pr__nfet_01v8 w=13 l=20 ad=3.77 as=3.77 pd=26.58 ps=26.58

* second stage, gm/Id 17 at 62 uA, short for a light n1
xm2p outp n1p vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm2n outn n1n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* second-stage loads, 24 units
xm4p outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=24 m=24
xm4n outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=24 m=24

* Miller compensation, 3 kOhm and 0.7 pF
* Rz puts the zero near the output pole. Larger values buy phase margin at
* ff_cold but flatten the loop gain at gm1*Rz and cost gain margin.
xrzp n1p zp vss sky130_fd_pr__res_high_po_0p69 l=5.25
xrzn n1n zn vss sky130_fd_pr__res_high_po_0p69 l=5.25
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

* output common-mode sense, 430 kOhm and 53 fF
xrcp outp cms vss sky130_fd_pr__res_high_po_0p35 l=430
xrcn outn cms vss sky130_fd_pr__res_high_po_0p35 l=430
xccmp outp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccmn outn cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CMFB error amplifier, 2 units
* The error pair steers current into the tail, so its own noise stays common
* mode. It is small, with its body on vdd, so that its gate hardly loads the
* sense node and couples little of the reference into it.
xmct ctail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xms ds cms ctail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr dn vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diodes, matched drain voltages
xmds ds ds vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn dn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror back to the tail unit
xmn2 cmp dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp cmp cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ota1
