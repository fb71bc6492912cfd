* main DAC unit switch pair and its retiming driver

.subckt main_dac_switch sel ckr s outp outn vdd vss
xdrv sel ckr ga gb vdd vss dac_driver
xpair ga gb s outp outn vdd main_dac_pair
.ends main_dac_switch

* steering pair, gb low sends the unit to outn
.subckt main_dac_pair ga gb s outp outn vdd
xswn outn gb s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ moderate inversion, 55 mV drop at ss_cold
xswp outp ga s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to xswn
.ends main_dac_pair
