* reference current vcm / 50k and sinking mirrors

.subckt bias_gen vcm ib_ota1 ib_ota2 ib_dac ib_fast vdd vss

* vcm across the reference resistor
xrref x vss vss sky130_fd_pr__res_high_po_1p41 l=215.89  $ 50k, same width and length as Rin
xpr1 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 units of 6 uA
xpr2 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier, biased from the loop current
xat ts pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA
xain a1 vcm ts vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 18 um2, offset 0.6% of Iref
xaip ng x ts vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xald a1 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xalm ng a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc ng vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ dominant pole

* driver and PMOS diode, 3 uA
xdrv pg ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy to the NMOS diode, 6 uA, drain near vcm like the reference
xpm nd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 unit

* NMOS diode and outputs, 1 uA per 4 um of width
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 6 uA, long for output resistance
xo1 ib_ota1 nd vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 uA
xo2 ib_ota2 nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA
xo3 ib_dac nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 6 uA
xo4 ib_fast nd vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3 uA

* start-up, lifts the driver gate until nd carries current
xsk1 s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.1 to 0.3 uA
xsk2 s2 vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsk3 s3 vss s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsk4 s vss s3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xss s nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst vdd s ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_gen
