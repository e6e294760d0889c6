.subckt bank_inverter a y vdd vss wn=0.42 lengthn=0.15 wp=0.84 lengthp=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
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
xint00 cap00 gate0 out0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice as wide for range 0, body effect holds out0 near 1.15 v
xint01 cap01 gate1 out0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint02 cap02 gate2 out0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint03 cap03 gate3 out0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint10 cap10 gate0 out1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ saturated with the capacitor down to the window top
xint11 cap11 gate1 out1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint12 cap12 gate2 out1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint13 cap13 gate3 out1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* The int chain is five stages longer than the reset one, so a reset device is off before
* its switch closes. The last int stage pulls up hard and down slowly, so the next switch
* closes before the old one opens and no slice current reaches a clamp.
xrst0 rst0 rstn0 vdd vss bank_inverter wn=0.84 wp=1.68  $ one stage, five reset gates
xintstage0a int0 intn0 vdd vss bank_inverter  $ minimum, the bridge sees one small gate
xintstage0b intn0 intd0 vdd vss bank_inverter
xintstage0c intd0 intdd0 vdd vss bank_inverter
xintstage0d intdd0 intddd0 vdd vss bank_inverter
xintstage0e intddd0 intdn0 vdd vss bank_inverter wn=0.84 wp=0.84  $ strong pull-down for a fast rise at the gate
xintstage0f intdn0 gate0 vdd vss bank_inverter wn=0.42 lengthn=1.5 wp=3  $ 0.2 ns rise, about 1.5 ns fall
xrst1 rst1 rstn1 vdd vss bank_inverter wn=0.84 wp=1.68
xintstage1a int1 intn1 vdd vss bank_inverter
xintstage1b intn1 intd1 vdd vss bank_inverter
xintstage1c intd1 intdd1 vdd vss bank_inverter
xintstage1d intdd1 intddd1 vdd vss bank_inverter
xintstage1e intddd1 intdn1 vdd vss bank_inverter wn=0.84 wp=0.84
xintstage1f intdn1 gate1 vdd vss bank_inverter wn=0.42 lengthn=1.5 wp=3
xrst2 rst2 rstn2 vdd vss bank_inverter wn=0.84 wp=1.68
xintstage2a int2 intn2 vdd vss bank_inverter
xintstage2b intn2 intd2 vdd vss bank_inverter
xintstage2c intd2 intdd2 vdd vss bank_inverter
xintstage2d intdd2 intddd2 vdd vss bank_inverter
xintstage2e intddd2 intdn2 vdd vss bank_inverter wn=0.84 wp=0.84
xintstage2f intdn2 gate2 vdd vss bank_inverter wn=0.42 lengthn=1.5 wp=3
xrst3 rst3 rstn3 vdd vss bank_inverter wn=0.84 wp=1.68
xintstage3a int3 intn3 vdd vss bank_inverter
xintstage3b intn3 intd3 vdd vss bank_inverter
xintstage3c intd3 intdd3 vdd vss bank_inverter
xintstage3d intdd3 intddd3 vdd vss bank_inverter
xintstage3e intddd3 intdn3 vdd vss bank_inverter wn=0.84 wp=0.84
xintstage3f intdn3 gate3 vdd vss bank_inverter wn=0.42 lengthn=1.5 wp=3

* clamp bias, 2 ua replica
xbiasdiode ib_bank ib_bank vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for a 1:1 mirror
xbiasmirror vclamp ib_bank vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica vclamp vclamp knee vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one eighth of a clamp
xknee knee knee vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, puts the knee at 0.72 to 0.87 v

* clamps
xclamp0 vdd vclamp out0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ over 120 ua at 0.7 v, under 10 na at the window top
xclamp1 vdd vclamp out1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xclamp2 vdd vclamp out2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xclamp3 vdd vclamp out3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xclamp4 vdd vclamp out4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6

* route loads
cwire_gate0 gate0 vss 10f
cwire_gate1 gate1 vss 10f
cwire_gate2 gate2 vss 10f
cwire_gate3 gate3 vss 10f
cwire_vclamp vclamp vss 10f
.ends
