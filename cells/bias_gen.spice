* reference current vcm / 50k, sinking mirrors and the main DAC gate driver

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

* NMOS diode and amplifier outputs, 1 uA per 4 um of width
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 6 uA, long for output resistance
xo1 ib_ota1 nd vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 uA
xo2 ib_ota2 nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA
xo4 ib_fast nd vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3 uA

* PMOS diode for the DAC gate driver, 3 uA, kept off pg so that the reference loop keeps its margin
xob pb nd vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3 uA
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same density as xpd

* start-up, lifts the driver gate until nd carries current
xsk1 s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.1 to 0.3 uA
xsk2 s2 vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsk3 s3 vss s2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsk4 s vss s3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xss s nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst vdd s ng vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The same signal pulls ib_dac low during the supply ramp, so the DAC gate does not ride up with vdd.
xsd ib_dac s vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off once the loop runs

* The main DAC gate (about 0.4 nF) sits behind the array's own 25 kOhm level-shift resistor,
* and its reference alone would charge it in about 60 us. We set the gate voltage instead: a
* replica of 7 DAC units is held at vcm / 200k by its own gate amplifier, and the ib_dac driver
* pulls the array until its gate matches the replica's. The full scale therefore still follows
* vcm / Rin.

* replica, 7 DAC units in parallel, 3 uA
xq0 q1 rv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7  $ DAC unit stack, same bin
xq1 q2 rv q1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7
xq2 q3 rv q2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7
xq3 q4 rv q3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7
xq4 q5 rv q4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7
xq5 q6 rv q5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7
xq6 q7 rv q6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7
xq7 qc rv q7 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=19 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7
xqc rd ib_dac qc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=7 m=7  $ DAC cascode, gate shared with the array
xrs1 rd rs1 vss sky130_fd_pr__res_high_po_1p41 l=215.89  $ 4 x 50k, matched to the reference resistor
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 l=215.89
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po_1p41 l=215.89
xrs4 rs3 vss vss sky130_fd_pr__res_high_po_1p41 l=215.89

* replica gate amplifier, holds rd at vcm
xrt rs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 6 uA, slews the replica gate
xr1 ra rd rs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 32 um2, 2 mV is 0.3% of full scale
xr2 rv vcm rs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl1 ra ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load, long for matching
xrl2 rv ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The driver compares the replica gate with an estimate of the array gate: ib_dac plus 50k
* times a current built from the sink (0.75 uA fixed plus a quarter of the sink). At the
* array's 6 uA the estimate equals the gate voltage. Away from it the estimate cancels two
* thirds of the array's 25k, which shortens the settling. The copy is limited to 6 uA so that
* the estimate cannot latch high while the sink is pulled into triode.
xpf ibs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.75 uA, length sets the ratio
xrc1 ibs ic vss sky130_fd_pr__res_high_po_0p69 l=52  $ 2 x 25k, matched to the array's level shift
xrc2 ic ib_dac vss sky130_fd_pr__res_high_po_0p69 l=52
xkc kc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 6 uA limit
xkc2 kd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the drop of xkc
xkm ibs mm kc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy
xkd mm mm kd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same unit as xkm
xmm mm ao vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a quarter of the sink
xmo ib_dac ao vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4  $ 9 uA, up to 40 uA at start

* driver amplifier
xbt bs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 3 uA
xb1 ba ibs bs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 128 um2, its offset lands on the DAC gate
xb2 ao rv bs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbl1 ba ba vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror load, long for matching
xbl2 ao ba vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcao ao vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ dominant pole, below the ib_dac node pole

.ends bias_gen
