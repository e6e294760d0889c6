* range comparators at the window top

* logic gates
.subckt range_inverter in out vdd vss wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.15
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; sized by the caller
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; twice the nfet for balanced edges
.ends

.subckt range_nand a b out vdd vss wn=0.84 wp=0.84
xmna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; stacked pair, twice the inverter
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt range_nor a b out vdd vss wn=0.42 wp=1.68
xmna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; stacked pfets, four times the nfet
.ends

* sensing, fire and precharge timing
* The sensing switches stay closed until the latches have decided, so that their
* charge injection lands on the integrating capacitor and not on the sampled node.
.subckt range_timing clk sense fire precharge_n vdd vss
xin1 clk clk_n vdd vss range_inverter wn=0.84 wp=1.68
xin2 clk_n ck vdd vss range_inverter wn=1.68 wp=3.36

* slow inverters, about 6 ns in all
xdl1 ck dl1 vdd vss range_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl2 dl1 dl2 vdd vss range_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl3 dl2 dl3 vdd vss range_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl4 dl3 dl4 vdd vss range_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl5 dl4 dl5 vdd vss range_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl6 dl5 dl6 vdd vss range_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xsn1 dl6 sense_n vdd vss range_inverter wn=0.84 wp=1.68
xsn2 sense_n sense vdd vss range_inverter wn=1.68 wp=3.36

* precharge starts after sense has opened and ends with the rising edge
xdl7 dl6 dl7 vdd vss range_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl8 dl7 dl8 vdd vss range_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xpre ck dl8 pre vdd vss range_nor
xpr1 pre precharge_n vdd vss range_inverter wn=0.84 wp=1.68

* fire about 1 ns after the falling edge
xfi1 ck fi1 vdd vss range_inverter lengthn=0.5 lengthp=0.5 ; slowed so fire follows the switches' gate logic
xfi2 fi1 fi2 vdd vss range_inverter lengthn=0.5 lengthp=0.5 ; slowed so fire follows the switches' gate logic
xfi3 fi2 fire vdd vss range_inverter wn=1.68 wp=3.36 ; drives every latch tail

cwsense sense vss 5f
cwfire fire vss 20f
cwpre precharge_n vss 10f
.ends

* transmission gate
.subckt range_switch a b on on_n vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, keeps the sensing load low
xmp a on_n b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, conducts over the whole input range
.ends

* switch gate driver, on while its control input and sense are both high
.subckt range_driver ctrl sense on on_n vdd vss
xi1 ctrl mid vdd vss range_inverter
xi2 mid ctrl_buffered vdd vss range_inverter
xand ctrl_buffered sense on_n vdd vss range_nand
xinv on_n on vdd vss range_inverter wn=0.84 wp=1.68
cwon on vss 5f
cwonn on_n vss 5f
.ends

* cascoded preamplifier with resistor loads, gain about 9
* The pair sits in its own p-well over deep n-well with the bulk tied to the tail,
* which halves the charge that the sampled node gives to the gate. Each cascode
* sits in its own well too, with low threshold, so that the pair's drains stay near
* 1.2 V and the sampled node sees the same load as with no cascode.
.subckt range_preamp inp inn outp outn nbias vdd vss
xm1 dn inp tail tail sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.9 mV pair offset, small for the sampled node
xm2 dp inn tail tail sky130_fd_pr__nfet_01v8 w=5 l=1.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1 outn vdd dn dn sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cascode keeps the latch kickback off the inputs
xc2 outp vdd dp dp sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA tail
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=120 ; 120 kohm for a gain of about 9 at 2.5 uA a side
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=120
.ends

* strongarm latch, both outputs high in reset; on falls when inp is above inn
.subckt range_strongarm inp inn fire on op vdd vss
xmt tail fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail switch, decides in about 1 ns
xm1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; offset about 5 mV, divided by the preamp gain
xm2 xb inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 on op xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xm4 op on xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 on fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; reset, minimum
xr2 op fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 xa fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 xb fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* one range: capid switches, precharge, preamp, strongarm, sr latch and driver
* The sr latch hangs on two inverters, so that the strongarm sees the same load
* whichever way its last decision went (nand inputs straight on it gave 4.4 mV of
* hysteresis).
.subckt range_channel cap0 cap1 cap2 cap3 c0 c0_n c1 c1_n c2 c2_n c3 c3_n precharge_n fire vr above nbias vdd vss
xs0 cap0 sample c0 c0_n vdd vss range_switch
xs1 cap1 sample c1 c1_n vdd vss range_switch
xs2 cap2 sample c2 c2_n vdd vss range_switch
xs3 cap3 sample c3 c3_n vdd vss range_switch
xpc sample precharge_n vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles in a few ns
cwsample sample vss 3f

* above rises when the sampled node is below the tap
xpre vr sample pp pn nbias vdd vss range_preamp
xarm pp pn fire on op vdd vss range_strongarm
xbn on sn vdd vss range_inverter
xbp op sp vdd vss range_inverter
xsr1 sp qn q vdd vss range_nor
xsr2 sn q qn vdd vss range_nor
xdr qn above vdd vss range_inverter wn=0.84 wp=1.68
.ends

.subckt range_comparators cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23
+ cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43 cmp0 cmp1 cmp2 cmp3 clk vr0 vr1 vr2 vr3 vr4 ib_range
+ above0 above1 above2 above3 above4 vdd vss

* bias
xmd ib_range ib_range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA diode, low vt leaves the dac 0.9 v
xmm nbias ib_range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA to the preamp diode
xmn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same size as each preamp tail
cwbias nbias vss 20f

xtiming clk sense fire precharge_n vdd vss range_timing

* switch drivers
xd0 cmp0 sense c0 c0_n vdd vss range_driver
xd1 cmp1 sense c1 c1_n vdd vss range_driver
xd2 cmp2 sense c2 c2_n vdd vss range_driver
xd3 cmp3 sense c3 c3_n vdd vss range_driver

xr0 cap00 cap01 cap02 cap03 c0 c0_n c1 c1_n c2 c2_n c3 c3_n precharge_n fire vr0 above0 nbias vdd vss range_channel
xr1 cap10 cap11 cap12 cap13 c0 c0_n c1 c1_n c2 c2_n c3 c3_n precharge_n fire vr1 above1 nbias vdd vss range_channel
xr2 cap20 cap21 cap22 cap23 c0 c0_n c1 c1_n c2 c2_n c3 c3_n precharge_n fire vr2 above2 nbias vdd vss range_channel
xr3 cap30 cap31 cap32 cap33 c0 c0_n c1 c1_n c2 c2_n c3 c3_n precharge_n fire vr3 above3 nbias vdd vss range_channel
xr4 cap40 cap41 cap42 cap43 c0 c0_n c1 c1_n c2 c2_n c3 c3_n precharge_n fire vr4 above4 nbias vdd vss range_channel
.ends
