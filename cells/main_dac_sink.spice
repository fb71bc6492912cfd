* main DAC common-mode return, twice the bias resistor

.subckt main_dac_sink vgp vgn vss
xrp vgp vss vss sky130_fd_pr__res_high_po_0p69 l=211.2  $ 100k, 6 uA at 0.6 V, no flicker
xrn vgn vss vss sky130_fd_pr__res_high_po_0p69 l=211.2  $ 100k
.ends main_dac_sink
