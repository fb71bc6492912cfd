* main DAC unit switch pair and driver

.subckt main_dac_switch sel s outp outn vdd vss
* driver, slow rise and fast fall so the pair crosses low (make before break)
xdn1 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ strong pull-down
xdp1 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
xdn2 seld selb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ strong pull-down
xdp2 seld selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up

* steering pair, sel high sends the unit to outn
xswn outn selb s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ moderate inversion, 55 mV drop at ss_cold
xswp outp seld s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to xswn
.ends main_dac_switch
