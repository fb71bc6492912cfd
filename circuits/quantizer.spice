* 7-level quantizer: ladder, clock buffer and comparators

.subckt quantizer sp sn vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 vdd vss

* ladder, 25 mV a tap, tap0 = vrefn, tap6 = vrefp
xr1 vrefn tap1 vss sky130_fd_pr__res_high_po_0p69 l=20.12  $ 10k, 2.5 uA from the reference
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po_0p69 l=20.12
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po_0p69 l=20.12
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po_0p69 l=20.12
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po_0p69 l=20.12
xr6 tap5 vrefp vss sky130_fd_pr__res_high_po_0p69 l=20.12

* clock buffer
xb1n ckm clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p ckm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2n ckq ckm vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives 7 comparators
xb2p ckq ckm vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* comparators, threshold -150 + 50 k mV
xc0 sp sn vrefn vrefp ckq q0 qb0 vdd vss comparator
xc1 sp sn tap1 tap5 ckq q1 qb1 vdd vss comparator
xc2 sp sn tap2 tap4 ckq q2 qb2 vdd vss comparator
xc3 sp sn tap3 tap3 ckq q3 qb3 vdd vss comparator
xc4 sp sn tap4 tap2 ckq q4 qb4 vdd vss comparator
xc5 sp sn tap5 tap1 ckq q5 qb5 vdd vss comparator
xc6 sp sn vrefp vrefn ckq q6 qb6 vdd vss comparator

* wire estimates
cwsp sp vss 40f  $ wire estimate
cwsn sn vss 40f  $ wire estimate
cwck ckq vss 50f  $ wire estimate
cwt1 tap1 vss 10f  $ wire estimate
cwt2 tap2 vss 10f  $ wire estimate
cwt3 tap3 vss 10f  $ wire estimate
cwt4 tap4 vss 10f  $ wire estimate
cwt5 tap5 vss 10f  $ wire estimate
cwq0 q0 vss 10f  $ wire estimate
cwq1 q1 vss 10f  $ wire estimate
cwq2 q2 vss 10f  $ wire estimate
cwq3 q3 vss 10f  $ wire estimate
cwq4 q4 vss 10f  $ wire estimate
cwq5 q5 vss 10f  $ wire estimate
cwq6 q6 vss 10f  $ wire estimate

.ends quantizer
