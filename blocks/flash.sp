* flash converter of the mantissa

* logic gates
.subckt flash_inverter in out vdd vss wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.15
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt flash_nand a b out vdd vss wn=0.84 wp=0.84
xmna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt flash_nor a b out vdd vss wn=0.42 wp=1.68
xmna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* sensing, fire and precharge timing
* The sensing switches stay closed until the latches have decided, so that their
* charge injection lands on the integrating capacitor and not on the sampled node.
.subckt flash_timing clk sense sense_n fire precharge_n vdd vss
xin1 clk clk_n vdd vss flash_inverter wn=0.84 wp=1.68
xin2 clk_n ck vdd vss flash_inverter wn=1.68 wp=3.36

* slow inverters, about 6 ns in all
xdl1 ck dl1 vdd vss flash_inverter lengthn=1.5 lengthp=1.5
xdl2 dl1 dl2 vdd vss flash_inverter lengthn=1.5 lengthp=1.5
xdl3 dl2 dl3 vdd vss flash_inverter lengthn=1.5 lengthp=1.5
xdl4 dl3 dl4 vdd vss flash_inverter lengthn=1.5 lengthp=1.5
xdl5 dl4 dl5 vdd vss flash_inverter lengthn=1.5 lengthp=1.5
xdl6 dl5 dl6 vdd vss flash_inverter lengthn=1.5 lengthp=1.5
xsn1 dl6 sense_n vdd vss flash_inverter wn=0.84 wp=1.68
xsn2 sense_n sense vdd vss flash_inverter wn=1.68 wp=3.36

* precharge starts after sense has opened and ends with the rising edge
xdl7 dl6 dl7 vdd vss flash_inverter lengthn=1.5 lengthp=1.5
xdl8 dl7 dl8 vdd vss flash_inverter lengthn=1.5 lengthp=1.5
xpre ck dl8 pre vdd vss flash_nor
xpr1 pre precharge_n vdd vss flash_inverter wn=0.84 wp=1.68

* fire about 1 ns after the falling edge
xfi1 ck fi1 vdd vss flash_inverter lengthn=0.5 lengthp=0.5
xfi2 fi1 fi2 vdd vss flash_inverter lengthn=0.5 lengthp=0.5
xfi3 fi2 fire vdd vss flash_inverter wn=2.52 wp=5.04

cwsense sense vss 10f
cwsensen sense_n vss 10f
cwfire fire vss 30f
cwpre precharge_n vss 10f
.ends

* transmission gate
.subckt flash_switch a b on on_n vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp a on_n b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* switch gate driver, on while its control input and sense are both high
.subckt flash_driver ctrl sense on on_n vdd vss
xi1 ctrl mid vdd vss flash_inverter
xi2 mid ctrl_buffered vdd vss flash_inverter
xand ctrl_buffered sense on_n vdd vss flash_nand
xinv on_n on vdd vss flash_inverter wn=0.84 wp=1.68
cwon on vss 5f
cwonn on_n vss 5f
.ends

* resistor ladder
* Unit resistors are separate instances of one size, so every tap is a ratio of
* whole units and scales with vdd.
.subckt flash_unit a b vss
xr a b vss sky130_fd_pr__res_high_po w=2.85 l=4.2
.ends

.subckt flash_ladder vtop vr0 vr1 vr2 vr3 vr4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
* 16 units from vdd to the window floor
xu1 vdd n1 vss flash_unit
xu2 n1 n2 vss flash_unit
xu3 n2 n3 vss flash_unit
xu4 n3 n4 vss flash_unit
xu5 n4 n5 vss flash_unit
xu6 n5 n6 vss flash_unit
xu7 n6 n7 vss flash_unit
xu8 n7 n8 vss flash_unit
xu9 n8 n9 vss flash_unit
xu10 n9 n10 vss flash_unit
xu11 n10 n11 vss flash_unit
xu12 n11 n12 vss flash_unit
xu13 n12 n13 vss flash_unit
xu14 n13 n14 vss flash_unit
xu15 n14 n15 vss flash_unit
xu16 n15 floor vss flash_unit

* thresholds of codes 1 to 15
xt1 floor t1 vss flash_unit
xt2 t1 t2 vss flash_unit
xt3 t2 t3 vss flash_unit
xt4 t3 t4 vss flash_unit
xt5 t4 t5 vss flash_unit
xt6 t5 t6 vss flash_unit
xt7 t6 t7 vss flash_unit
xt8 t7 t8 vss flash_unit
xt9 t8 t9 vss flash_unit
xt10 t9 t10 vss flash_unit
xt11 t10 t11 vss flash_unit
xt12 t11 t12 vss flash_unit
xt13 t12 t13 vss flash_unit
xt14 t13 t14 vss flash_unit
xt15 t14 t15 vss flash_unit

* window top
* Six strings of twelve units in parallel span two units, each with its own
* midpoint at the window top, so every range comparator has a tap of its own.
xw0 t15 vtop below vss flash_top_string
xw1 t15 vr0 below vss flash_top_string
xw2 t15 vr1 below vss flash_top_string
xw3 t15 vr2 below vss flash_top_string
xw4 t15 vr3 below vss flash_top_string
xw5 t15 vr4 below vss flash_top_string

* 63 units to vss
xb1 below b1 vss flash_unit_block
xb2 b1 b2 vss flash_unit_block
xb3 b2 b3 vss flash_unit_block
xb4 b3 b4 vss flash_unit_block
xb5 b4 b5 vss flash_unit_block
xb6 b5 b6 vss flash_unit_block
xb7 b6 b7 vss flash_unit_block
xb8 b7 b8 vss flash_unit_block
xb9 b8 b9 vss flash_unit_block
xb10 b9 b10 vss flash_unit_block
xb11 b10 b11 vss flash_unit_block
xb12 b11 b12 vss flash_unit_block
xb13 b12 b13 vss flash_unit_block
xb14 b13 b14 vss flash_unit_block
xb15 b14 b15 vss flash_unit_block
xb16 b15 b16 vss flash_unit_block
xb17 b16 b17 vss flash_unit_block
xb18 b17 b18 vss flash_unit_block
xb19 b18 b19 vss flash_unit_block
xb20 b19 b20 vss flash_unit_block
xb21 b20 vss vss flash_unit_block

cwtop vtop vss 20f
cwr0 vr0 vss 20f
cwr1 vr1 vss 20f
cwr2 vr2 vss 20f
cwr3 vr3 vss 20f
cwr4 vr4 vss 20f
.ends

.subckt flash_top_string a mid b vss
xu1 a n1 vss flash_unit
xu2 n1 n2 vss flash_unit
xu3 n2 n3 vss flash_unit
xu4 n3 n4 vss flash_unit
xu5 n4 n5 vss flash_unit
xu6 n5 mid vss flash_unit
xu7 mid n7 vss flash_unit
xu8 n7 n8 vss flash_unit
xu9 n8 n9 vss flash_unit
xu10 n9 n10 vss flash_unit
xu11 n10 n11 vss flash_unit
xu12 n11 b vss flash_unit
.ends

.subckt flash_unit_block a b vss
xu1 a n1 vss flash_unit
xu2 n1 n2 vss flash_unit
xu3 n2 b vss flash_unit
.ends

* unity-gain input buffer
* The input pair sits in its own p-well over deep n-well with the bulk tied to the
* tail, so the gate charge follows the input and the mux node sees only overlap.
* ib takes a 10 uA bias current into the block.
.subckt flash_buffer inp inn out ib vdd vss
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 40 uA tail
xm1 mirror inp tail tail sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 0.8 mV pair offset
xm2 out inn tail tail sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low vt keeps the output saturated up to 1.5 v, 0.5 mV offset
xm4 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

* preamplifier with resistor loads, gain about 8
.subckt flash_preamp inp inn outp outn nbias vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; offset 1 mV
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA tail
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=50
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends

* strongarm latch, both outputs high in reset; on falls when inp is above inn
.subckt flash_strongarm inp inn fire on op vdd vss
xmt tail fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 xb inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 on op xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 op on xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 on fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 op fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 xa fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 xb fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* comparator: preamp, strongarm, sr latch and output driver
.subckt flash_comparator inp inn fire out nbias vdd vss
xpre inp inn pp pn nbias vdd vss flash_preamp
xarm pp pn fire on op vdd vss flash_strongarm
xsr1 on qn q vdd vss flash_nand
xsr2 op q qn vdd vss flash_nand
xdr qn out vdd vss flash_inverter wn=0.84 wp=1.68
.ends

.subckt flash cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23
+ cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43 dig0 dig1 dig2 dig3 sel0 sel1 sel2 sel3 sel4 clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vtop vr0 vr1 vr2 vr3 vr4 ib_flash vdd vss

* bias
xmd ib_flash ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbuf ib_buffer ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpre nbias ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwbias nbias vss 50f

xtiming clk sense sense_n fire precharge_n vdd vss flash_timing
xladder vtop vr0 vr1 vr2 vr3 vr4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss flash_ladder

* switch drivers
xdd0 dig0 sense d0 d0_n vdd vss flash_driver
xdd1 dig1 sense d1 d1_n vdd vss flash_driver
xdd2 dig2 sense d2 d2_n vdd vss flash_driver
xdd3 dig3 sense d3 d3_n vdd vss flash_driver
xds0 sel0 sense s0 s0_n vdd vss flash_driver
xds1 sel1 sense s1 s1_n vdd vss flash_driver
xds2 sel2 sense s2 s2_n vdd vss flash_driver
xds3 sel3 sense s3 s3_n vdd vss flash_driver
xds4 sel4 sense s4 s4_n vdd vss flash_driver

* mux level 1, capid
xm00 cap00 m0 d0 d0_n vdd vss flash_switch
xm01 cap01 m0 d1 d1_n vdd vss flash_switch
xm02 cap02 m0 d2 d2_n vdd vss flash_switch
xm03 cap03 m0 d3 d3_n vdd vss flash_switch
xm10 cap10 m1 d0 d0_n vdd vss flash_switch
xm11 cap11 m1 d1 d1_n vdd vss flash_switch
xm12 cap12 m1 d2 d2_n vdd vss flash_switch
xm13 cap13 m1 d3 d3_n vdd vss flash_switch
xm20 cap20 m2 d0 d0_n vdd vss flash_switch
xm21 cap21 m2 d1 d1_n vdd vss flash_switch
xm22 cap22 m2 d2 d2_n vdd vss flash_switch
xm23 cap23 m2 d3 d3_n vdd vss flash_switch
xm30 cap30 m3 d0 d0_n vdd vss flash_switch
xm31 cap31 m3 d1 d1_n vdd vss flash_switch
xm32 cap32 m3 d2 d2_n vdd vss flash_switch
xm33 cap33 m3 d3 d3_n vdd vss flash_switch
xm40 cap40 m4 d0 d0_n vdd vss flash_switch
xm41 cap41 m4 d1 d1_n vdd vss flash_switch
xm42 cap42 m4 d2 d2_n vdd vss flash_switch
xm43 cap43 m4 d3 d3_n vdd vss flash_switch

* mux level 2, range
xs0 m0 mux s0 s0_n vdd vss flash_switch
xs1 m1 mux s1 s1_n vdd vss flash_switch
xs2 m2 mux s2 s2_n vdd vss flash_switch
xs3 m3 mux s3 s3_n vdd vss flash_switch
xs4 m4 mux s4 s4_n vdd vss flash_switch

* precharge to the window top
xp0 m0 precharge_n vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 m1 precharge_n vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 m2 precharge_n vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 m3 precharge_n vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4 m4 precharge_n vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpm mux precharge_n vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwm0 m0 vss 3f
cwm1 m1 vss 3f
cwm2 m2 vss 3f
cwm3 m3 vss 3f
cwm4 m4 vss 3f
cwmux mux vss 5f

xbuffer mux level level ib_buffer vdd vss flash_buffer
cwlevel level vss 50f

* comparators; therm<k> rises when the held drop passes threshold k+1
xc0 t1 level fire therm0 nbias vdd vss flash_comparator
xc1 t2 level fire therm1 nbias vdd vss flash_comparator
xc2 t3 level fire therm2 nbias vdd vss flash_comparator
xc3 t4 level fire therm3 nbias vdd vss flash_comparator
xc4 t5 level fire therm4 nbias vdd vss flash_comparator
xc5 t6 level fire therm5 nbias vdd vss flash_comparator
xc6 t7 level fire therm6 nbias vdd vss flash_comparator
xc7 t8 level fire therm7 nbias vdd vss flash_comparator
xc8 t9 level fire therm8 nbias vdd vss flash_comparator
xc9 t10 level fire therm9 nbias vdd vss flash_comparator
xc10 t11 level fire therm10 nbias vdd vss flash_comparator
xc11 t12 level fire therm11 nbias vdd vss flash_comparator
xc12 t13 level fire therm12 nbias vdd vss flash_comparator
xc13 t14 level fire therm13 nbias vdd vss flash_comparator
xc14 t15 level fire therm14 nbias vdd vss flash_comparator
.ends
