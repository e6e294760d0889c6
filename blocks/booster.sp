.subckt booster in vg vcas ib_core vdd vss

* load mirror, 5 ua in and 150 ua out
* the load is this large because the gate bus of the sixteen units must slew about
* 0.1 v within a few ns of a pulse edge, or the input overshoots into the next slice.
xpdiode ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload vg ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.2 ad=8.7 as=8.7 pd=60 ps=60  $ short, low output resistance

* amplifier
xamp vg in vss vss sky130_fd_pr__nfet_01v8_lvt w=720 l=0.2 ad=104 as=104 pd=720 ps=720  $ weak inversion keeps in near 0.45 v

* gain shaping
* Two unit-sized diodes from the gate bus to in load the amplifier in proportion to the
* signal, so the loop gain, opened at the amplifier's gate, falls from about 18 at rest
* to 15 at full scale at tt (stability bench, gain at 1 khz). They take
* 2/18 of the input current, which scales every range alike and leaves the split ratio alone.
xdiode0 vg vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode1 vg vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode bias, about 1 ua
xpcas vcas ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcasa vcas vcas casmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ long so unit drains sit 0.25 v above in
xcasb casmid casmid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tracks the amplifier vgs
.ends
