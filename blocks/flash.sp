* flash converter of the mantissa

* logic gates
.subckt flash_inverter in out vdd vss wn=0.42 wp=0.84 lengthn=0.15 lengthp=0.15
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; sized by the caller
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; twice the nfet for balanced edges
.ends

.subckt flash_nand a b out vdd vss wn=0.84 wp=0.84
xmna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; stacked pair, twice the inverter
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt flash_nor a b out vdd vss wn=0.42 wp=1.68
xmna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; stacked pfets, four times the nfet
.ends

* sensing, fire and precharge timing
* The sensing switches stay closed until the latches have decided, so that their
* charge injection lands on the integrating capacitor and not on the sampled node.
.subckt flash_timing clk sense sense_n fire precharge_n vdd vss
xin1 clk clk_n vdd vss flash_inverter wn=0.84 wp=1.68
xin2 clk_n ck vdd vss flash_inverter wn=1.68 wp=3.36

* slow inverters, about 6 ns in all
xdl1 ck dl1 vdd vss flash_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl2 dl1 dl2 vdd vss flash_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl3 dl2 dl3 vdd vss flash_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl4 dl3 dl4 vdd vss flash_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl5 dl4 dl5 vdd vss flash_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl6 dl5 dl6 vdd vss flash_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xsn1 dl6 sense_n vdd vss flash_inverter wn=0.84 wp=1.68
xsn2 sense_n sense vdd vss flash_inverter wn=1.68 wp=3.36

* precharge starts after sense has opened and ends with the rising edge
xdl7 dl6 dl7 vdd vss flash_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xdl8 dl7 dl8 vdd vss flash_inverter lengthn=1.5 lengthp=1.5 ; long channel for about 0.7 ns a stage
xpre ck dl8 pre vdd vss flash_nor
xpr1 pre precharge_n vdd vss flash_inverter wn=0.84 wp=1.68

* fire about 1 ns after the falling edge
xfi1 ck fi1 vdd vss flash_inverter lengthn=0.5 lengthp=0.5 ; slowed so fire follows the switches' gate logic
xfi2 fi1 fi2 vdd vss flash_inverter lengthn=0.5 lengthp=0.5 ; slowed so fire follows the switches' gate logic
xfi3 fi2 fire vdd vss flash_inverter wn=2.52 wp=5.04 ; drives every latch tail

cwsense sense vss 10f
cwsensen sense_n vss 10f
cwfire fire vss 30f
cwpre precharge_n vss 10f
.ends

* transmission gate
.subckt flash_switch a b on on_n vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, keeps the sensing load low
xmp a on_n b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, conducts over the whole input range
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
* The taps between the window floor and top are whole units of one size, so every
* threshold is a ratio of units and scales with vdd. The long sections use
* resistors of eight units, which moves only the whole window, by about 0.1%.
.subckt flash_unit a b vss
xr a b vss sky130_fd_pr__res_high_po w=2.85 l=4.2 ; 622 ohm, 96 units draw 30 uA at 1.8 v
.ends

.subckt flash_eight_units a b vss
xr a b vss sky130_fd_pr__res_high_po w=2.85 l=42.4 ; 4.98 kohm, one head for eight
.ends

.subckt flash_ladder vtop t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
* 16 units from vdd to the window floor
xu1 vdd n8 vss flash_eight_units
xu2 n8 floor vss flash_eight_units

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
xt16 t15 vtop vss flash_unit

* 64 units to vss
xb1 vtop b1 vss flash_eight_units
xb2 b1 b2 vss flash_eight_units
xb3 b2 b3 vss flash_eight_units
xb4 b3 b4 vss flash_eight_units
xb5 b4 b5 vss flash_eight_units
xb6 b5 b6 vss flash_eight_units
xb7 b6 b7 vss flash_eight_units
xb8 b7 vss vss flash_eight_units

* no tap decoupling
* The preamp inputs push the taps as the buffer output crosses them. Bare taps,
* with only the preamp gates on them, recover in about 10 ns, long before the
* latches fire, and hold nothing into the next period. Capacitors to vdd would only
* slow that recovery to about 70 ns and carry part of each kick into the next period.
cwtop vtop vss 20f
.ends

* unity-gain input buffer
* The input pair sits in its own p-well over deep n-well with the bulk tied to the
* tail, so the gate charge follows the input and the mux node sees only overlap.
* Pair and load are kept small, so that the output settles from the precharge level
* within about 25 ns with no ringing; their offset moves every threshold alike.
* ib takes a 10 uA bias current into the block.
.subckt flash_buffer inp inn out ib vdd vss
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA diode
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 40 uA tail
xm1 mirror inp tail tail sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1.2 mV pair offset
xm2 out inn tail tail sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; low vt keeps the output saturated up to 1.5 v; small for a fast mirror pole
xm4 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends

* cascoded preamplifier with resistor loads, gain about 7
.subckt flash_preamp inp inn outp outn nbias vdd vss
xm1 dn inp tail vss sky130_fd_pr__nfet_01v8 w=8.5 l=1.4 ad=2.47 as=2.47 pd=17.58 ps=17.58 ; small, for little charge on the taps; offset 1.6 mV
xm2 dp inn tail vss sky130_fd_pr__nfet_01v8 w=8.5 l=1.4 ad=2.47 as=2.47 pd=17.58 ps=17.58
xc1 outn vdd dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode keeps the latch kickback off the inputs
xc2 outp vdd dp vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA tail
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=159 ; 75 kohm for a gain of about 7 at 5 uA a side; wide, for 0.4 mV of offset
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=159
.ends

* strongarm latch, both outputs high in reset; on falls when inp is above inn
.subckt flash_strongarm inp inn fire on op vdd vss
xmt tail fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail switch, decides in about 1 ns
xm1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.8 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; with the latch pair, about 6 mV of offset, 0.9 mV at the preamp input
xm2 xb inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3 on op xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration, long enough to match
xm4 op on xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration, long enough to match
xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 on fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; reset, minimum
xr2 op fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 xa fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 xb fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* comparator: preamp, strongarm, sr latch and output driver
* The sr latch hangs on two inverters. Driven straight from the strongarm, its
* nand inputs loaded the two outputs differently with the state it held, which
* moved the threshold by 3.5 mV towards the last decision.
.subckt flash_comparator inp inn fire out nbias vdd vss
xpre inp inn pp pn nbias vdd vss flash_preamp
xarm pp pn fire on op vdd vss flash_strongarm
xbn on sn vdd vss flash_inverter
xbp op sp vdd vss flash_inverter
xsr1 sp qn q vdd vss flash_nor
xsr2 sn q qn vdd vss flash_nor
xdr qn out vdd vss flash_inverter wn=0.84 wp=1.68
.ends

.subckt flash cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23
+ cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43 dig0 dig1 dig2 dig3 sel0 sel1 sel2 sel3 sel4 clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vtop vr0 vr1 vr2 vr3 vr4 ib_flash vdd vss vpre

* bias
xmd ib_flash ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA diode, low vt leaves the dac 0.9 v
xmbuf ib_buffer ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA to the buffer
xmpre nbias ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA to the preamp diode
xmn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same size as each preamp tail
cwbias nbias vss 50f

xtiming clk sense sense_n fire precharge_n vdd vss flash_timing
xladder vtop t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss flash_ladder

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

* precharge to the copy of the window top, made in the trim dac
cwpre vpre vss 20f

* range comparator taps
* Each range comparator gets the copy through its own unit, which carries no dc
* current, so its precharge and kickback reach the others only attenuated.
xi0 vpre vr0 vss flash_unit
xi1 vpre vr1 vss flash_unit
xi2 vpre vr2 vss flash_unit
xi3 vpre vr3 vss flash_unit
xi4 vpre vr4 vss flash_unit
cwr0 vr0 vss 20f
cwr1 vr1 vss 20f
cwr2 vr2 vss 20f
cwr3 vr3 vss 20f
cwr4 vr4 vss 20f

* mux precharge
xp0 m0 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles in a few ns
xp1 m1 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles in a few ns
xp2 m2 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles in a few ns
xp3 m3 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles in a few ns
xp4 m4 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles in a few ns
xpm mux precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles in a few ns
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
