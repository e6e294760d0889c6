.subckt booster in vg vcas ib_core vdd vss

* load mirror
xpdiode ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload vg ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcas vcas ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier
xamp vg in vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=34.8 as=34.8 pd=270 ps=270

* cascode bias
xcasa vcas vcas nmid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasb nmid nmid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
