.subckt bank_inverter a y vdd vss wn=0.42 lengthn=0.15 wp=0.84 lengthp=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt bank_nand a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

* int rail and clamp gate
* drive and rail are joined in integrator_bank and kept apart only to open the loop in
* the stability testbench.
.subckt bank_rail ib_bank drive rail vclamp vdd vss

* bias, 2 ua in
xbiasdiode ib_bank ib_bank vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for a 1:1 mirror
xbiasmirror nbias ib_bank vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasclamp vclamp ib_bank vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 ua, as the diode, because narrower pfets do not scale
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle level, 5/9 of vdd
* the outputs idle at a fixed share of vdd, low enough for the switches to stay saturated
* past the window top at 1.89 v and high enough for the cascodes at 1.71 v.
xdiv1 vdd div1 vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 180 kohm a unit, 1 ua
xdiv2 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdiv3 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdiv4 div3 level vss sky130_fd_pr__res_high_po w=0.35 l=200
xdiv5 level div5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdiv6 div5 div6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdiv7 div6 div7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdiv8 div7 div8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xdiv9 div8 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* rail amplifier
* an amplifier holds a replica int switch, at range 0's density, with its source on the
* idle level. the rail's capacitor takes the gate charge of each handover.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 ua, the rail supplies 1.5 ua of gate charge
xinlevel mirror level tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinreplica drive replica tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, the rail reaches within 0.1 v of vdd at ss_cold
xloadrail drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrailcap vss rail vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 pf, dominant pole, a few mv of dip at a handover
xreplica vdd rail replica vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38  $ 0.5 ua, range 0's density
xreplicasink replica nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 ua

* clamp gate
* a second replica, outside the loop, sets the clamp replica's source. it is narrow, so
* at the same current it sits about 80 mv under the idle level, and a clamp passes a few
* na at the idle level. the clamp replica's 400 um would otherwise slow the loop.
xfollower vdd rail clamplevel vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.5 ua, six times the replica's density
xfollowersink clamplevel nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 2.5 ua, four fifths from the clamp replica
xclampreplica vclamp vclamp clamplevel vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 m=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends

.subckt integrator_bank out0 out1 out2 out3 out4 cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ int0 int1 int2 int3 rst0 rst1 rst2 rst3 ib_bank vdd vss

* integrating capacitors, bottom plate on vdd
xc00 cap00 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73  $ 0.57 pf, 0.60 pf with the node's switches and wiring
xc01 cap01 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc02 cap02 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc03 cap03 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc10 cap10 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc11 cap11 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc12 cap12 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc13 cap13 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc20 cap20 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc21 cap21 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc22 cap22 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc23 cap23 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc30 cap30 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc31 cap31 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc32 cap32 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc33 cap33 vdd sky130_fd_pr__cap_mim_m3_1 w=16.73 l=16.73
xc40a cap40 vdd sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95  $ two 0.585 pf units, 1.20 pf with the node
xc40b cap40 vdd sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95
xc41a cap41 vdd sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95
xc41b cap41 vdd sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95
xc42a cap42 vdd sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95
xc42b cap42 vdd sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95
xc43a cap43 vdd sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95
xc43b cap43 vdd sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95

* reset to vdd
xreset00 cap00 rstn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ small, to keep its charge injection near 1 mv
xreset01 cap01 rstn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset02 cap02 rstn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset03 cap03 rstn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset10 cap10 rstn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset11 cap11 rstn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset12 cap12 rstn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset13 cap13 rstn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset20 cap20 rstn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset21 cap21 rstn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset22 cap22 rstn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset23 cap23 rstn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset30 cap30 rstn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset31 cap31 rstn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset32 cap32 rstn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset33 cap33 rstn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset40 cap40 rstn0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ twice as wide for the doubled capacitor
xreset41 cap41 rstn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xreset42 cap42 rstn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xreset43 cap43 rstn3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* int switches, common gate
* ranges 0 and 1 are twice as wide, to pass an overload's current from a caught
* capacitor with their output near 0.7 v at 1.71 v. ranges 2 to 4 keep 2 um, because a
* short pulse at the top of their windows draws as much current as one at range 1's.
xint00 cap00 gate0 out0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xint01 cap01 gate1 out0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xint02 cap02 gate2 out0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xint03 cap03 gate3 out0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xint10 cap10 gate0 out1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint11 cap11 gate1 out1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint12 cap12 gate2 out1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint13 cap13 gate3 out1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint20 cap20 gate0 out2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint21 cap21 gate1 out2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint22 cap22 gate2 out2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint23 cap23 gate3 out2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint30 cap30 gate0 out3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint31 cap31 gate1 out3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint32 cap32 gate2 out3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint33 cap33 gate3 out3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint40 cap40 gate0 out4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint41 cap41 gate1 out4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint42 cap42 gate2 out4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint43 cap43 gate3 out4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control buffers
* The old switch opens at the edge and the new one closes two stages later, so no switch
* carries charge back into the capacitor that just integrated.
xrst0 rst0 rstn0 vdd vss bank_inverter wn=0.84 wp=1.68  $ one stage, five reset gates
xintstage0a int0 intn0 vdd vss bank_inverter  $ minimum, the bridge sees one small gate
xintstage0b intn0 intb0 vdd vss bank_inverter
xintstage0c intb0 intc0 vdd vss bank_inverter
xintstage0d intc0 intl0 vdd vss bank_inverter
xintstage0e intb0 intl0 gaten0 vdd vss bank_nand  $ closes late, opens early
xintstage0f gaten0 gate0 rail vss bank_inverter wn=0.84 wp=3  $ on the int rail
xrst1 rst1 rstn1 vdd vss bank_inverter wn=0.84 wp=1.68
xintstage1a int1 intn1 vdd vss bank_inverter
xintstage1b intn1 intb1 vdd vss bank_inverter
xintstage1c intb1 intc1 vdd vss bank_inverter
xintstage1d intc1 intl1 vdd vss bank_inverter
xintstage1e intb1 intl1 gaten1 vdd vss bank_nand
xintstage1f gaten1 gate1 rail vss bank_inverter wn=0.84 wp=3
xrst2 rst2 rstn2 vdd vss bank_inverter wn=0.84 wp=1.68
xintstage2a int2 intn2 vdd vss bank_inverter
xintstage2b intn2 intb2 vdd vss bank_inverter
xintstage2c intb2 intc2 vdd vss bank_inverter
xintstage2d intc2 intl2 vdd vss bank_inverter
xintstage2e intb2 intl2 gaten2 vdd vss bank_nand
xintstage2f gaten2 gate2 rail vss bank_inverter wn=0.84 wp=3
xrst3 rst3 rstn3 vdd vss bank_inverter wn=0.84 wp=1.68
xintstage3a int3 intn3 vdd vss bank_inverter
xintstage3b intn3 intb3 vdd vss bank_inverter
xintstage3c intb3 intc3 vdd vss bank_inverter
xintstage3d intc3 intl3 vdd vss bank_inverter
xintstage3e intb3 intl3 gaten3 vdd vss bank_nand
xintstage3f gaten3 gate3 rail vss bank_inverter wn=0.84 wp=3

* catches
* one a capacitor, gated with its int switch, so only the capacitor that integrates is
* caught. a catch from vdd at the int gate level stops an overloaded capacitor about a
* vgs under the rail, where the switch in series still holds its output near the idle
* level, so the next capacitor pays little. a channel half as long as the switch makes
* the catch strong and light on the gate line; shorter ones leak at the window top.
xcatch00 vdd gate0 cap00 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcatch01 vdd gate1 cap01 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcatch02 vdd gate2 cap02 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcatch03 vdd gate3 cap03 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcatch10 vdd gate0 cap10 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcatch11 vdd gate1 cap11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcatch12 vdd gate2 cap12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcatch13 vdd gate3 cap13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcatch20 vdd gate0 cap20 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch21 vdd gate1 cap21 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch22 vdd gate2 cap22 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch23 vdd gate3 cap23 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch30 vdd gate0 cap30 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch31 vdd gate1 cap31 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch32 vdd gate2 cap32 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch33 vdd gate3 cap33 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch40 vdd gate0 cap40 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch41 vdd gate1 cap41 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch42 vdd gate2 cap42 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcatch43 vdd gate3 cap43 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* int rail and clamp gate
xrail ib_bank rail rail vclamp vdd vss bank_rail

* clamps
xclamp0 vdd vclamp out0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xclamp1 vdd vclamp out1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp2 vdd vclamp out2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp3 vdd vclamp out3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp4 vdd vclamp out4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* route loads
cwire_gate0 gate0 vss 10f
cwire_gate1 gate1 vss 10f
cwire_gate2 gate2 vss 10f
cwire_gate3 gate3 vss 10f
cwire_vclamp vclamp vss 10f
cwire_rail rail vss 10f
.ends
