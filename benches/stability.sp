loop gain and phase margin of the reference, booster, flash buffer, window-top copy and int rail loops

* every loop is opened by a zero-volt source vz_LOOP between the driving node
* y_LOOP and the loaded node x_LOOP, with a current source iz_LOOP into x_LOOP.
* two ac runs, voltage then current injection, give the loop gain by
* middlebrook's formula, so the driver keeps its load at the break.
* bias currents and the held levels of the range outputs come from ideal
* sources, because the real ones are clocked and have no ac operating point.

vsupply vdd 0 {vdd}

* the drawn core is extracted flat, so the booster loops below open the
* schematics of its splitter and booster
.include ../blocks/splitter.sp
.include ../blocks/booster.sp

* whole blocks
* the loops below open subcircuits of flash, trim_dac and integrator_bank, whose netlists come
* only with an instance of each block. the flash also gives the window-top
* tap. trim_dac, core and integrator_bank take no part in any loop.
xflash held held held held held held held held held held held held held held held held held held held held
+ 0 0 0 0 0 0 0 0 0 0
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vtop_ref vr0 vr1 vr2 vr3 vr4 ib_flash vdd 0 vpre_ref flash
vheld held 0 {vdd*0.75}
iflash ib_flash 0 10u
xtrim 0 0 0 0 0 0 vtop_ref vdd vdd vdd vdd vdd vdd 0 vpre_ref trim_dac
xcore vdd vdd vdd vdd vdd vdd ib_core vdd 0 core
xbank vdd vdd vdd vdd vdd cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ 0 0 0 0 0 0 0 0 ib_bank vdd 0 integrator_bank
ibank ib_bank 0 2u
icore ib_core 0 5u

* reference loop
* the switched capacitor is replaced by its average resistor 1/(f*C), 167 kohm
* for 0.60 pF at 10 MHz. this estimates the average load only.
rswitched vdd y_reference {1/(10e6*0.60e-12)}
xreference x_reference y_reference vtop_ref mirror_ref vdd 0 trim_reference
vz_reference x_reference y_reference dc 0 ac 1
iz_reference 0 x_reference dc 0 ac 0

* int rail and clamp gate for the booster loops' range outputs
irail_hold ib_hold 0 2u
xrail_hold ib_hold rail_hold rail_hold vclamp_hold vdd 0 bank_rail

* booster loops
* every feedback path of the booster passes through its amplifier's gate: through the
* sixteen units and through the two gain diodes, both from the gate bus to in. each
* loop is opened there, between in (y) and the amplifier's gate (x), so that the units,
* the diodes and the line stay inside it. blocks/booster.sp ties that gate to in within
* its subcircuit, so stability_booster is the same subcircuit with the gate brought
* out; tests/test_stability_bench.py checks that its devices are booster.sp's.
.subckt stability_booster in amp vg vcas ib_core vdd vss
xpdiode ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload vg ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.2 ad=8.7 as=8.7 pd=60 ps=60
xamp vg amp vss vss sky130_fd_pr__nfet_01v8_lvt w=720 l=0.2 ad=104 as=104 pd=720 ps=720
xdiode0 vg vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode1 vg vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcas vcas ib_core vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcasa vcas vcas casmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcasb casmid casmid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* one booster loop at a signal current: splitter, booster, 4.05 ua pedestal sink, 50 ohm
* into 10 pf of line, and each range output on its int switch and clamp
.subckt stability_booster_loop gate in rail vclamp vdd signal=0
xsplit in vg vcas out0 out1 out2 out3 out4 0 splitter
xboost in gate vg vcas bias vdd 0 stability_booster
cwire_in in 0 20f
cwire_vcas vcas 0 10f
ibias bias 0 5u
ipedestal in 0 4.05u
rline in line 50
cline line 0 10p
isignal line 0 {signal}
vhold hold 0 {vdd*0.75}
xint0 hold rail out0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xint1 hold rail out1 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xint2 hold rail out2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint3 hold rail out3 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xint4 hold rail out4 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp0 vdd vclamp out0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.6 ps=16.6
xclamp1 vdd vclamp out1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp2 vdd vclamp out2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp3 vdd vclamp out3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp4 vdd vclamp out4 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* with no signal, at 40 ua and at full scale (186 ua); the margin is lowest between
* rest and full scale
xbooster_idle x_booster_idle y_booster_idle rail_hold vclamp_hold vdd stability_booster_loop signal=0
vz_booster_idle x_booster_idle y_booster_idle dc 0 ac 1
iz_booster_idle 0 x_booster_idle dc 0 ac 0
xbooster_mid x_booster_mid y_booster_mid rail_hold vclamp_hold vdd stability_booster_loop signal=40u
vz_booster_mid x_booster_mid y_booster_mid dc 0 ac 1
iz_booster_mid 0 x_booster_mid dc 0 ac 0
xbooster_full x_booster_full y_booster_full rail_hold vclamp_hold vdd stability_booster_loop signal=186u
vz_booster_full x_booster_full y_booster_full dc 0 ac 1
iz_booster_full 0 x_booster_full dc 0 ac 0

* flash buffer at the window top and floor, loaded by its fifteen preamps
xbuffer_top mux_top x_buffer_top y_buffer_top ib_top vdd 0 flash_buffer
vz_buffer_top x_buffer_top y_buffer_top dc 0 ac 1
iz_buffer_top 0 x_buffer_top dc 0 ac 0
ibuffer_top vdd ib_top 10u
vmux_top mux_source_top 0 {vdd*2/3}
rmux_top mux_source_top mux_top 2k
xladder_top vtop_top t1_top t2_top t3_top t4_top t5_top t6_top t7_top t8_top t9_top t10_top t11_top t12_top t13_top t14_top t15_top vdd 0 flash_ladder
ipreamp_top vdd nbias_top 10u
xpreamp_bias_top nbias_top nbias_top 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreamp_top0 t1_top y_buffer_top pp_top0 pn_top0 nbias_top vdd 0 flash_preamp
xpreamp_top1 t2_top y_buffer_top pp_top1 pn_top1 nbias_top vdd 0 flash_preamp
xpreamp_top2 t3_top y_buffer_top pp_top2 pn_top2 nbias_top vdd 0 flash_preamp
xpreamp_top3 t4_top y_buffer_top pp_top3 pn_top3 nbias_top vdd 0 flash_preamp
xpreamp_top4 t5_top y_buffer_top pp_top4 pn_top4 nbias_top vdd 0 flash_preamp
xpreamp_top5 t6_top y_buffer_top pp_top5 pn_top5 nbias_top vdd 0 flash_preamp
xpreamp_top6 t7_top y_buffer_top pp_top6 pn_top6 nbias_top vdd 0 flash_preamp
xpreamp_top7 t8_top y_buffer_top pp_top7 pn_top7 nbias_top vdd 0 flash_preamp
xpreamp_top8 t9_top y_buffer_top pp_top8 pn_top8 nbias_top vdd 0 flash_preamp
xpreamp_top9 t10_top y_buffer_top pp_top9 pn_top9 nbias_top vdd 0 flash_preamp
xpreamp_top10 t11_top y_buffer_top pp_top10 pn_top10 nbias_top vdd 0 flash_preamp
xpreamp_top11 t12_top y_buffer_top pp_top11 pn_top11 nbias_top vdd 0 flash_preamp
xpreamp_top12 t13_top y_buffer_top pp_top12 pn_top12 nbias_top vdd 0 flash_preamp
xpreamp_top13 t14_top y_buffer_top pp_top13 pn_top13 nbias_top vdd 0 flash_preamp
xpreamp_top14 t15_top y_buffer_top pp_top14 pn_top14 nbias_top vdd 0 flash_preamp

xbuffer_floor mux_floor x_buffer_floor y_buffer_floor ib_floor vdd 0 flash_buffer
vz_buffer_floor x_buffer_floor y_buffer_floor dc 0 ac 1
iz_buffer_floor 0 x_buffer_floor dc 0 ac 0
ibuffer_floor vdd ib_floor 10u
vmux_floor mux_source_floor 0 {vdd*5/6}
rmux_floor mux_source_floor mux_floor 2k
xladder_floor vtop_floor t1_floor t2_floor t3_floor t4_floor t5_floor t6_floor t7_floor t8_floor t9_floor t10_floor t11_floor t12_floor t13_floor t14_floor t15_floor vdd 0 flash_ladder
ipreamp_floor vdd nbias_floor 10u
xpreamp_bias_floor nbias_floor nbias_floor 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpreamp_floor0 t1_floor y_buffer_floor pp_floor0 pn_floor0 nbias_floor vdd 0 flash_preamp
xpreamp_floor1 t2_floor y_buffer_floor pp_floor1 pn_floor1 nbias_floor vdd 0 flash_preamp
xpreamp_floor2 t3_floor y_buffer_floor pp_floor2 pn_floor2 nbias_floor vdd 0 flash_preamp
xpreamp_floor3 t4_floor y_buffer_floor pp_floor3 pn_floor3 nbias_floor vdd 0 flash_preamp
xpreamp_floor4 t5_floor y_buffer_floor pp_floor4 pn_floor4 nbias_floor vdd 0 flash_preamp
xpreamp_floor5 t6_floor y_buffer_floor pp_floor5 pn_floor5 nbias_floor vdd 0 flash_preamp
xpreamp_floor6 t7_floor y_buffer_floor pp_floor6 pn_floor6 nbias_floor vdd 0 flash_preamp
xpreamp_floor7 t8_floor y_buffer_floor pp_floor7 pn_floor7 nbias_floor vdd 0 flash_preamp
xpreamp_floor8 t9_floor y_buffer_floor pp_floor8 pn_floor8 nbias_floor vdd 0 flash_preamp
xpreamp_floor9 t10_floor y_buffer_floor pp_floor9 pn_floor9 nbias_floor vdd 0 flash_preamp
xpreamp_floor10 t11_floor y_buffer_floor pp_floor10 pn_floor10 nbias_floor vdd 0 flash_preamp
xpreamp_floor11 t12_floor y_buffer_floor pp_floor11 pn_floor11 nbias_floor vdd 0 flash_preamp
xpreamp_floor12 t13_floor y_buffer_floor pp_floor12 pn_floor12 nbias_floor vdd 0 flash_preamp
xpreamp_floor13 t14_floor y_buffer_floor pp_floor13 pn_floor13 nbias_floor vdd 0 flash_preamp
xpreamp_floor14 t15_floor y_buffer_floor pp_floor14 pn_floor14 nbias_floor vdd 0 flash_preamp

* window-top copy, idle and carrying the precharge's average current either way; its
* load is the flash's five range taps, each a unit to a range comparator's input and
* precharge switch, and the six mux nodes behind their precharge switches. its tail
* is biased like the trim dac's sinks.
icopy_bias vdd copy_bias 10u
xcopy_bias copy_bias copy_bias 0 0 sky130_fd_pr__nfet_01v8 w=119.61 l=2 ad=34.69 as=34.69 pd=239.8 ps=239.8
vcopy_top copy_top 0 {vdd*2/3}
.subckt stability_copy_load y
xu0 y vr0 0 flash_unit
xu1 y vr1 0 flash_unit
xu2 y vr2 0 flash_unit
xu3 y vr3 0 flash_unit
xu4 y vr4 0 flash_unit
cvr0 vr0 0 60f
cvr1 vr1 0 60f
cvr2 vr2 0 60f
cvr3 vr3 0 60f
cvr4 vr4 0 60f
rs0 vr0 s0 5k
rs1 vr1 s1 5k
rs2 vr2 s2 5k
rs3 vr3 s3 5k
rs4 vr4 s4 5k
cs0 s0 0 25f
cs1 s1 0 25f
cs2 s2 0 25f
cs3 s3 0 25f
cs4 s4 0 25f
rm y m 1k
cm m 0 100f
cwire y 0 40f
.ends

xcopy_idle copy_top x_copy_idle y_copy_idle copy_bias vdd 0 trim_window_copy
vz_copy_idle x_copy_idle y_copy_idle dc 0 ac 1
iz_copy_idle 0 x_copy_idle dc 0 ac 0
xload_copy_idle y_copy_idle stability_copy_load

xcopy_source copy_top x_copy_source y_copy_source copy_bias vdd 0 trim_window_copy
vz_copy_source x_copy_source y_copy_source dc 0 ac 1
iz_copy_source 0 x_copy_source dc 0 ac 0
xload_copy_source y_copy_source stability_copy_load
iload_copy_source y_copy_source 0 3u

xcopy_sink copy_top x_copy_sink y_copy_sink copy_bias vdd 0 trim_window_copy
vz_copy_sink x_copy_sink y_copy_sink dc 0 ac 1
iz_copy_sink 0 x_copy_sink dc 0 ac 0
xload_copy_sink y_copy_sink stability_copy_load
iload_copy_sink vdd y_copy_sink 3u

* int rail of the integrator bank, opened between its amplifier and the replica's gate;
* a closed int switch's gate hangs on the rail through its driver
irail_bias ib_rail 0 2u
xrail_loop ib_rail y_rail x_rail vclamp_rail vdd 0 bank_rail
vz_rail x_rail y_rail dc 0 ac 1
iz_rail 0 x_rail dc 0 ac 0
rgate_rail x_rail gate_rail 2k
cgate_rail gate_rail 0 70f

.control
set num_threads=1
option klu
set loops = ( reference booster_idle booster_mid booster_full buffer_top buffer_floor copy_idle copy_source copy_sink rail )

* voltage injection
ac dec 40 100 10g
foreach loop $loops
  alter @vz_{$loop}[acmag] = 0
  alter @iz_{$loop}[acmag] = 1
end

* current injection
ac dec 40 100 10g

foreach loop $loops
  let tv = -ac1.y_{$loop} / ac1.x_{$loop}
  let ti = ac2.vz_{$loop}#branch / (1 - ac2.vz_{$loop}#branch)
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let magnitude = mag(gain)
  let phase = cph(gain) * 180 / pi
  let phase = phase - 360 * floor(phase[0] / 360 + 0.5)
  meas ac ugf_{$loop} when magnitude=1 cross=last
  meas ac phase_{$loop} find phase at=ugf_{$loop}
  meas ac gain1k_{$loop} find magnitude at=1e3
  let margin = 180 + phase_{$loop}
  echo "pm_deg = $&margin"
end
.endc

.end
