* DAC unit driver: selection retimed at the unit, complementary gates that cross low

.subckt dac_driver sel ckr ga gb vdd vss
* complement, settled long before the retiming edge
xin selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Cross-coupled latch on the switch gates, written through its clocked pull-downs from the
* retiming edge on. The gate pulled low falls first and turns its switch on before the other
* gate has risen (make before break). Turning a unit on and turning it off are the same event
* with the two sides swapped, so the steered charge does not depend on the direction, whatever
* the select buffer's rise and fall delays.
xpa ga gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pull-up, sets the rising gate's slope
xna ga gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the low gate while opaque
xpb gb ga vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb gb ga vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa ga selb tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ write, three times the pull-up with the tail
xwb gb sel tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail ckr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one clocked device for both sides
.ends dac_driver
