range comparator trip points against their taps

vsupply vdd 0 {vdd}
vground vss 0 0

* clock, rising at 1.5 ns and falling at 51.5 ns
vclock clock_source 0 pulse(0 {vdd} 1n 1n 1n 49n 100n)
rclock clock_source clk 100

* capid 0 is compared
vhigh logic_high 0 {vdd}
rcmp0 logic_high cmp0 1k
rcmp1 cmp1 0 1k
rcmp2 cmp2 0 1k
rcmp3 cmp3 0 1k

* window top
* twelve equal sections, like the ladder's eight-unit resistors, put it at 2/3 of vdd
* whatever the resistors' end resistance.
xtop1 vdd top1 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xtop4 top3 vtop vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xbottom1 vtop bottom1 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=42.4
xbottom8 bottom7 vss vss sky130_fd_pr__res_high_po w=2.85 l=42.4

* range taps as the flash makes them: a unit each from the trim dac's window-top copy,
* which follows the window top; the copy is biased from a plain current like the trim
* dac's sinks, and an unpowered trim dac only brings its netlist
xcopy vtop vpre vpre copy_bias vdd vss trim_window_copy
icopy vdd copy_bias 10u
xcopy_bias copy_bias copy_bias vss vss sky130_fd_pr__nfet_01v8 w=119.61 l=2 ad=34.69 as=34.69 pd=239.8 ps=239.8
xtrim 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 trim_dac
.nodeset v(vpre)={vdd*2/3}
xiso0 vpre vr0 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xiso1 vpre vr1 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xiso2 vpre vr2 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xiso3 vpre vr3 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xiso4 vpre vr4 vss sky130_fd_pr__res_high_po w=2.85 l=4.2
cwr0 vr0 0 20f
cwr1 vr1 0 20f
cwr2 vr2 0 20f
cwr3 vr3 0 20f
cwr4 vr4 0 20f

* held drops on capid 0, loaded through pfets that open before the clock rises
vload load_source 0 pulse(0 {vdd} 0.3n 0.5n 0.5n 1u 2u)
rload load_source load_n 100
vdrop0 vdd drop_source0 0.6
vdrop1 vdd drop_source1 0.6
vdrop2 vdd drop_source2 0.6
vdrop3 vdd drop_source3 0.6
vdrop4 vdd drop_source4 0.6
xload0 drop_source0 load_n cap00 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 drop_source1 load_n cap10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 drop_source2 load_n cap20 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 drop_source3 load_n cap30 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 drop_source4 load_n cap40 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap00 cap00 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap10 cap10 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap20 cap20 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap30 cap30 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap40 cap40 vdd sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

* other capacitors held near vdd
vhold vdd hold_source 0.15
xhold01 hold_source load_n cap01 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold02 hold_source load_n cap02 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold03 hold_source load_n cap03 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold11 hold_source load_n cap11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold12 hold_source load_n cap12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold13 hold_source load_n cap13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold21 hold_source load_n cap21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold22 hold_source load_n cap22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold23 hold_source load_n cap23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold31 hold_source load_n cap31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold32 hold_source load_n cap32 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold33 hold_source load_n cap33 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold41 hold_source load_n cap41 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold42 hold_source load_n cap42 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold43 hold_source load_n cap43 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap01 cap01 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap02 cap02 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap03 cap03 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap11 cap11 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap12 cap12 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap13 cap13 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap21 cap21 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap22 cap22 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap23 cap23 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap31 cap31 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap32 cap32 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap33 cap33 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xcap41 cap41 vdd sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
xcap42 cap42 vdd sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
xcap43 cap43 vdd sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

* bias sink until the trim dac takes over
irange ib_range vss 5u

xrange cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23
+ cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43 cmp0 cmp1 cmp2 cmp3 clk vr0 vr1 vr2 vr3 vr4 ib_range
+ above0 above1 above2 above3 above4 vdd vss range_comparators

* logic inputs
ca0 above0 0 5f
ca1 above1 0 5f
ca2 above2 0 5f
ca3 above3 0 5f
ca4 above4 0 5f

.control
set num_threads=1
save vdd vr0 vr1 vr2 vr3 vr4 above0 above1 above2 above3 above4 cap00 cap10 cap20 cap30 cap40

* clean decisions at no drop and at 1 V
let wrong = 0
alter vdrop0 dc = 0
alter vdrop1 dc = 0
alter vdrop2 dc = 0
alter vdrop3 dc = 0
alter vdrop4 dc = 0
tran 1n 56n 0 5n
set run = $curplot
meas tran supply find v(vdd) at=50n
meas tran low0 find v(above0) at=55.9n
meas tran low1 find v(above1) at=55.9n
meas tran low2 find v(above2) at=55.9n
meas tran low3 find v(above3) at=55.9n
meas tran low4 find v(above4) at=55.9n
meas tran loaded find v(cap00) at=1.5n
meas tran shared find v(cap00) at=50n
meas tran tap find v(vr0) at=50n
setplot const
let supply = {$run}.supply
let lows = vector(5)
let lows[0] = {$run}.low0
let lows[1] = {$run}.low1
let lows[2] = {$run}.low2
let lows[3] = {$run}.low3
let lows[4] = {$run}.low4
let sensing_load_ff = 540*({$run}.loaded - {$run}.shared)/({$run}.shared - {$run}.tap)
destroy $run

alter vdrop0 dc = 1
alter vdrop1 dc = 1
alter vdrop2 dc = 1
alter vdrop3 dc = 1
alter vdrop4 dc = 1
tran 1n 56n 0 5n
set run = $curplot
meas tran high0 find v(above0) at=55.9n
meas tran high1 find v(above1) at=55.9n
meas tran high2 find v(above2) at=55.9n
meas tran high3 find v(above3) at=55.9n
meas tran high4 find v(above4) at=55.9n
setplot const
let highs = vector(5)
let highs[0] = {$run}.high0
let highs[1] = {$run}.high1
let highs[2] = {$run}.high2
let highs[3] = {$run}.high3
let highs[4] = {$run}.high4
destroy $run
let wrong = 5*mean(lows gt 0.1*supply) + 5*mean(highs lt 0.9*supply)

* bisection of all five ranges at once
let lower = vector(5)*0 + supply/3 - 0.02
let upper = vector(5)*0 + supply/3 + 0.02
let taps = vector(5)*0
let held = vector(5)*0
let step = 0
while step lt 10
  let middle = (lower + upper)/2
  alter vdrop0 dc = middle[0]
  alter vdrop1 dc = middle[1]
  alter vdrop2 dc = middle[2]
  alter vdrop3 dc = middle[3]
  alter vdrop4 dc = middle[4]
  tran 1n 56n 0 5n
  set run = $curplot
  meas tran decision0 find v(above0) at=55.9n
  meas tran decision1 find v(above1) at=55.9n
  meas tran decision2 find v(above2) at=55.9n
  meas tran decision3 find v(above3) at=55.9n
  meas tran decision4 find v(above4) at=55.9n
  meas tran tap0 find v(vr0) at=51n
  meas tran tap1 find v(vr1) at=51n
  meas tran tap2 find v(vr2) at=51n
  meas tran tap3 find v(vr3) at=51n
  meas tran tap4 find v(vr4) at=51n
  meas tran held0 find v(cap00) at=1.5n
  meas tran held1 find v(cap10) at=1.5n
  meas tran held2 find v(cap20) at=1.5n
  meas tran held3 find v(cap30) at=1.5n
  meas tran held4 find v(cap40) at=1.5n
  setplot const
  let decisions = vector(5)
  let decisions[0] = {$run}.decision0
  let decisions[1] = {$run}.decision1
  let decisions[2] = {$run}.decision2
  let decisions[3] = {$run}.decision3
  let decisions[4] = {$run}.decision4
  let taps[0] = {$run}.tap0
  let taps[1] = {$run}.tap1
  let taps[2] = {$run}.tap2
  let taps[3] = {$run}.tap3
  let taps[4] = {$run}.tap4
  let held[0] = {$run}.held0
  let held[1] = {$run}.held1
  let held[2] = {$run}.held2
  let held[3] = {$run}.held3
  let held[4] = {$run}.held4
  destroy $run
  let above = decisions gt supply/2
  let upper = above*middle + (1 - above)*upper
  let lower = above*lower + (1 - above)*middle
  let step = step + 1
end

* trip point as the held drop, less the tap's own drop and less the window top's
* The held voltage is read after the load switch has opened, so its charge
* injection does not count against the comparator.
let trip_offset = 1000*(taps - held)
let trip_above_top = 1000*(supply*2/3 - held)
let trip_above_top_mv0 = trip_above_top[0]
let trip_above_top_mv1 = trip_above_top[1]
let trip_above_top_mv2 = trip_above_top[2]
let trip_above_top_mv3 = trip_above_top[3]
let trip_above_top_mv4 = trip_above_top[4]
let trip_above_top_worst_mv = vecmax(abs(trip_above_top))
let trip_offset_mv0 = trip_offset[0]
let trip_offset_mv1 = trip_offset[1]
let trip_offset_mv2 = trip_offset[2]
let trip_offset_mv3 = trip_offset[3]
let trip_offset_mv4 = trip_offset[4]
let trip_offset_worst_mv = vecmax(abs(trip_offset))
print trip_offset_mv0 trip_offset_mv1 trip_offset_mv2 trip_offset_mv3 trip_offset_mv4
print trip_offset_worst_mv wrong sensing_load_ff
print trip_above_top_mv0 trip_above_top_mv1 trip_above_top_mv2 trip_above_top_mv3 trip_above_top_mv4
print trip_above_top_worst_mv
.endc
.end
