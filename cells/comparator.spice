* comparator: static preamplifier, StrongARM latch, NOR SR latch
* The signal and reference pairs sit in a static preamplifier and not in the
* StrongARM itself. Switched input pairs kicked the 30k summing node by
* 170 mV and moved the outer thresholds by 50 mV.

.subckt comparator inp inn refp refn clk outp outn vdd vss

* preamplifier bias, 1 uA at tt
xrb pb vss vss sky130_fd_pr__res_high_po_0p35 l=1155  $ 1.15M
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt ts pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA, shared by both pairs
xcts ts vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the source node against latch kicks

* signal and reference pairs, bulk on the shared source
xsp an inp ts ts sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 10 um2, 3.4 mV each
xsn ap inn ts ts sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrp ap refp ts ts sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrn an refn ts ts sky130_fd_pr__pfet_01v8_lvt w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* loads, gain 3.3
xrla ap vss vss sky130_fd_pr__res_high_po_0p35 l=602  $ 600k
xrlb an vss vss sky130_fd_pr__res_high_po_0p35 l=602

* clock inverter, high during reset
xckn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* StrongARM latch
xtail tail ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlip dp ap tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, kicks the preamplifier less
xlin dn an tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies clocked in antiphase take back the latch pair's channel charge
xdma ckb ap ckb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmb ckb an ckb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpa la lb dn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb lb la dp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlna la lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb lb la vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vss
xrla la ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlb lb ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn dn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp dp ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch, la sets outp
xnpa1 pa lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpa2 outp outn pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnna1 outp lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnna2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpb1 pb2 la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpb2 outn outp pb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnnb1 outn la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnb2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
