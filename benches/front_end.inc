* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* clock and controls
* Each phase line is a periodic pulse that changes 2 ns after the clock edge, as the
* logic's outputs do, so the capacitors rotate from time zero and every slice k
* integrates on CapID k mod 4. CapID 3's switch is closed before the first edge, as at
* the end of a slice: with every switch open the range outputs hang on their clamps
* alone, and the operating point then often fails.
vclock clock vss pulse(0 {vdd} -0.5n 1n 1n 49n 100n)
rclock clock clk 50
vint0 int0_src vss pulse(0 {vdd} 2n 1n 1n 99n 400n)
vint1 int1_src vss pulse(0 {vdd} 102n 1n 1n 99n 400n)
vint2 int2_src vss pulse(0 {vdd} 202n 1n 1n 99n 400n)
vint3 int3_src vss pulse({vdd} 0 2n 1n 1n 299n 400n)
vrst0 rst0_src vss pulse(0 {vdd} 302n 1n 1n 99n 400n)
vrst1 rst1_src vss pulse(0 {vdd} 2n 1n 1n 99n 400n)
vrst2 rst2_src vss pulse(0 {vdd} 102n 1n 1n 99n 400n)
vrst3 rst3_src vss pulse(0 {vdd} 202n 1n 1n 99n 400n)
rint0 int0_src int0 200
rint1 int1_src int1 200
rint2 int2_src int2 200
rint3 int3_src int3 200
rrst0 rst0_src rst0 200
rrst1 rst1_src rst1 200
rrst2 rst2_src rst2 200
rrst3 rst3_src rst3 200

* trim at 16
vlogic_high logic_high vss {vdd}
rtrim4 logic_high trim4 200
rtrim3 trim3 vss 200
rtrim2 trim2 vss 200
rtrim1 trim1 vss 200
rtrim0 trim0 vss 200

* sensing subcircuits
.include $ROOT/blocks/range_comparators.sp
.include $ROOT/blocks/flash.sp

* blocks
* Every range output passes through a probe, so that the charge out of each range can be
* integrated even where range 0 overloads.
xbias clk trim0 trim1 trim2 trim3 trim4 vtop in ib_core ib_bank ib_range ib_flash vdd vss vpre trim_dac
xcore in core0 core1 core2 core3 core4 ib_core vdd vss core
vprobe0 core0 out0 0
vprobe1 core1 out1 0
vprobe2 core2 out2 0
vprobe3 core3 out3 0
vprobe4 core4 out4 0
xbank out0 out1 out2 out3 out4 cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ int0 int1 int2 int3 rst0 rst1 rst2 rst3 ib_bank vdd vss integrator_bank

* sensing loads
* Each integrating node sees what it sees in the channel: the range comparator's input
* switch and the flash's first mux level, each precharged from the trim DAC's copy of
* the window top, then the range preamp and, for range 0, the second mux level and the
* flash buffer. The switch gates come from sources with the block timing (closed from the
* rising edge to 6 ns after the falling edge, precharge in between), and the latches,
* which load only the preamp and buffer outputs, are left out to keep the benches short.
xladder vtop t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss flash_ladder
xi0 vpre vr0 vss flash_unit
xi1 vpre vr1 vss flash_unit
xi2 vpre vr2 vss flash_unit
xi3 vpre vr3 vss flash_unit
xi4 vpre vr4 vss flash_unit
cwpre vpre vss 20f
cwr0 vr0 vss 20f
cwr1 vr1 vss 20f
cwr2 vr2 vss 20f
cwr3 vr3 vss 20f
cwr4 vr4 vss 20f
vprecharge precharge_n vss pulse({vdd} 0 57n 1n 1n 40n 100n)
vsense0 sense0 vss pulse(0 {vdd} 101n 1n 1n 54n 400n)
vsense1 sense1 vss pulse(0 {vdd} 201n 1n 1n 54n 400n)
vsense2 sense2 vss pulse(0 {vdd} 301n 1n 1n 54n 400n)
vsense3 sense3 vss pulse(0 {vdd} 1n 1n 1n 54n 400n)
vsense0_n sense0_n vss pulse({vdd} 0 101n 1n 1n 54n 400n)
vsense1_n sense1_n vss pulse({vdd} 0 201n 1n 1n 54n 400n)
vsense2_n sense2_n vss pulse({vdd} 0 301n 1n 1n 54n 400n)
vsense3_n sense3_n vss pulse({vdd} 0 1n 1n 1n 54n 400n)
vmux0 mux0 vss pulse(0 {vdd} 201n 1n 1n 54n 400n)
vmux1 mux1 vss pulse(0 {vdd} 301n 1n 1n 54n 400n)
vmux2 mux2 vss pulse(0 {vdd} 1n 1n 1n 54n 400n)
vmux3 mux3 vss pulse(0 {vdd} 101n 1n 1n 54n 400n)
vmux0_n mux0_n vss pulse({vdd} 0 201n 1n 1n 54n 400n)
vmux1_n mux1_n vss pulse({vdd} 0 301n 1n 1n 54n 400n)
vmux2_n mux2_n vss pulse({vdd} 0 1n 1n 1n 54n 400n)
vmux3_n mux3_n vss pulse({vdd} 0 101n 1n 1n 54n 400n)
vselect select vss pulse(0 {vdd} 1n 1n 1n 54n 100n)
vselect_n select_n vss pulse({vdd} 0 1n 1n 1n 54n 100n)

* range comparator inputs
xrs00 cap00 sample0 sense0 sense0_n vdd vss range_switch
xrs01 cap01 sample0 sense1 sense1_n vdd vss range_switch
xrs02 cap02 sample0 sense2 sense2_n vdd vss range_switch
xrs03 cap03 sample0 sense3 sense3_n vdd vss range_switch
xrs10 cap10 sample1 sense0 sense0_n vdd vss range_switch
xrs11 cap11 sample1 sense1 sense1_n vdd vss range_switch
xrs12 cap12 sample1 sense2 sense2_n vdd vss range_switch
xrs13 cap13 sample1 sense3 sense3_n vdd vss range_switch
xrs20 cap20 sample2 sense0 sense0_n vdd vss range_switch
xrs21 cap21 sample2 sense1 sense1_n vdd vss range_switch
xrs22 cap22 sample2 sense2 sense2_n vdd vss range_switch
xrs23 cap23 sample2 sense3 sense3_n vdd vss range_switch
xrs30 cap30 sample3 sense0 sense0_n vdd vss range_switch
xrs31 cap31 sample3 sense1 sense1_n vdd vss range_switch
xrs32 cap32 sample3 sense2 sense2_n vdd vss range_switch
xrs33 cap33 sample3 sense3 sense3_n vdd vss range_switch
xrs40 cap40 sample4 sense0 sense0_n vdd vss range_switch
xrs41 cap41 sample4 sense1 sense1_n vdd vss range_switch
xrs42 cap42 sample4 sense2 sense2_n vdd vss range_switch
xrs43 cap43 sample4 sense3 sense3_n vdd vss range_switch
xrp0 sample0 precharge_n vr0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1 sample1 precharge_n vr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp2 sample2 precharge_n vr2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp3 sample3 precharge_n vr3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp4 sample4 precharge_n vr4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cws0 sample0 vss 3f
cws1 sample1 vss 3f
cws2 sample2 vss 3f
cws3 sample3 vss 3f
cws4 sample4 vss 3f
xrange_diode ib_range ib_range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrange_mirror range_bias ib_range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrange_bias range_bias range_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre0 vr0 sample0 pp0 pn0 range_bias vdd vss range_preamp
xpre1 vr1 sample1 pp1 pn1 range_bias vdd vss range_preamp
xpre2 vr2 sample2 pp2 pn2 range_bias vdd vss range_preamp
xpre3 vr3 sample3 pp3 pn3 range_bias vdd vss range_preamp
xpre4 vr4 sample4 pp4 pn4 range_bias vdd vss range_preamp

* flash mux and buffer
xfm00 cap00 m0 mux0 mux0_n vdd vss flash_switch
xfm01 cap01 m0 mux1 mux1_n vdd vss flash_switch
xfm02 cap02 m0 mux2 mux2_n vdd vss flash_switch
xfm03 cap03 m0 mux3 mux3_n vdd vss flash_switch
xfm10 cap10 m1 mux0 mux0_n vdd vss flash_switch
xfm11 cap11 m1 mux1 mux1_n vdd vss flash_switch
xfm12 cap12 m1 mux2 mux2_n vdd vss flash_switch
xfm13 cap13 m1 mux3 mux3_n vdd vss flash_switch
xfm20 cap20 m2 mux0 mux0_n vdd vss flash_switch
xfm21 cap21 m2 mux1 mux1_n vdd vss flash_switch
xfm22 cap22 m2 mux2 mux2_n vdd vss flash_switch
xfm23 cap23 m2 mux3 mux3_n vdd vss flash_switch
xfm30 cap30 m3 mux0 mux0_n vdd vss flash_switch
xfm31 cap31 m3 mux1 mux1_n vdd vss flash_switch
xfm32 cap32 m3 mux2 mux2_n vdd vss flash_switch
xfm33 cap33 m3 mux3 mux3_n vdd vss flash_switch
xfm40 cap40 m4 mux0 mux0_n vdd vss flash_switch
xfm41 cap41 m4 mux1 mux1_n vdd vss flash_switch
xfm42 cap42 m4 mux2 mux2_n vdd vss flash_switch
xfm43 cap43 m4 mux3 mux3_n vdd vss flash_switch
xfs0 m0 mux select select_n vdd vss flash_switch
xfs1 m1 mux vss vdd vdd vss flash_switch
xfs2 m2 mux vss vdd vdd vss flash_switch
xfs3 m3 mux vss vdd vdd vss flash_switch
xfs4 m4 mux vss vdd vdd vss flash_switch
xfp0 m0 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp1 m1 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp2 m2 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp3 m3 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp4 m4 precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfpm mux precharge_n vpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwm0 m0 vss 3f
cwm1 m1 vss 3f
cwm2 m2 vss 3f
cwm3 m3 vss 3f
cwm4 m4 vss 3f
cwmux mux vss 5f
xflash_diode ib_flash ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflash_mirror ib_buffer ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer mux level level ib_buffer vdd vss flash_buffer
cwlevel level vss 50f

* route loads of the channel
cwo0 out0 vss 3f
cwo1 out1 vss 3f
cwo2 out2 vss 3f
cwo3 out3 vss 3f
cwo4 out4 vss 3f
cwc00 cap00 vss 4f
cwc01 cap01 vss 4f
cwc02 cap02 vss 4f
cwc03 cap03 vss 4f
cwc10 cap10 vss 4f
cwc11 cap11 vss 4f
cwc12 cap12 vss 4f
cwc13 cap13 vss 4f
cwc20 cap20 vss 4f
cwc21 cap21 vss 4f
cwc22 cap22 vss 4f
cwc23 cap23 vss 4f
cwc30 cap30 vss 4f
cwc31 cap31 vss 4f
cwc32 cap32 vss 4f
cwc33 cap33 vss 4f
cwc40 cap40 vss 4f
cwc41 cap41 vss 4f
cwc42 cap42 vss 4f
cwc43 cap43 vss 4f
cwint0 int0 vss 10f
cwint1 int1 vss 10f
cwint2 int2 vss 10f
cwint3 int3 vss 10f
cwrst0 rst0 vss 10f
cwrst1 rst1 vss 10f
cwrst2 rst2 vss 10f
cwrst3 rst3 vss 10f

* reference near its settled state
* the values are tt's. a bench can measure its own corner in a short first run and pass
* them back through these parameters before the run that it records.
.param reference_held={vdd*2/3} reference_amp={vdd*2/3+0.06} reference_gate=0.52
+ reference_diode=0.54 reference_mirror=0.54
.ic v(xbias.held)={reference_held} v(xbias.xloop.amp)={reference_amp}
+ v(xbias.xloop.gate)={reference_gate} v(xbias.diode)={reference_diode} v(xbias.mirror)={reference_mirror}

* operating point
* without these, gmin and source stepping failed at ss_cold in the model's trim runs and
* in split mismatch samples, and the transient op that followed left the rail and the
* reference off for the whole run. 1 tohm from every node to ground leaks about 1.5 pa
* from a held capacitor, under 1 ac in a rotation.
.option rshunt=1e12
.nodeset v(xbank.rail)={vdd-0.13} v(xbank.vclamp)={vdd-0.19}
+ v(xbank.xrail.replica)={vdd*5/9} v(xbank.xrail.clamplevel)={vdd*5/9}
