* summing node, 30k at each of sp and sn

.subckt summer x1p x1n x2p x2n sp sn vcm vss

* x1 weight 0.2917 (c1 0.5)
xra1p x1p sp vss sky130_fd_pr__res_high_po_0p69 l=217.27  $ 102.9k
xra1n x1n sn vss sky130_fd_pr__res_high_po_0p69 l=217.27

* x2 weight 0.3208 (c2 0.55)
xra2p x2p sp vss sky130_fd_pr__res_high_po_0p69 l=197.4  $ 93.5k
xra2n x2n sn vss sky130_fd_pr__res_high_po_0p69 l=197.4

* common mode to vcm
xrzp sp vcm vss sky130_fd_pr__res_high_po_0p69 l=211.2  $ 100k
xrzn sn vcm vss sky130_fd_pr__res_high_po_0p69 l=211.2

* fast DAC common-mode return, 1.75 uA a side
xrsp sp vss vss sky130_fd_pr__res_high_po_0p69 l=727.2  $ 343k
xrsn sn vss vss sky130_fd_pr__res_high_po_0p69 l=727.2

.ends summer
