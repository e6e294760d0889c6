.subckt booster in vg vcas ib_core vdd vss

* load mirror, 5 ua in and 25 ua out
xpdiode ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload vg ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ minimum length keeps the loop gain near 6

* amplifier
xamp vg in vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 ad=34.8 as=34.8 pd=270 ps=270  $ weak inversion keeps in near 0.4 v

* The loop pole at vg is made dominant because the pole at in falls to about 1 MHz
* with 10 pF on the line and 3 uA of bias.
xcomp vg vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pf, 52 degrees worst at tt

* cascode bias, about 1 ua
xpcas vcas ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcasa vcas vcas casmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ long so unit drains sit 0.25 v above in
xcasb casmid casmid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tracks the amplifier vgs
cwire_vg vg vss 5f
.ends
