five-point linearity of every range

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* After the warm start below, the record starts 0.8 us into the run, on CapID 0, with
* slice 0.
iin line vss pwl(0 0
+ 1002.5n 0 1003.5n 0.405u 1052.5n 0.405u 1053.5n 0
+ 1102.5n 0 1103.5n 2.2275u 1152.5n 2.2275u 1153.5n 0
+ 1202.5n 0 1203.5n 4.05u 1252.5n 4.05u 1253.5n 0
+ 1302.5n 0 1303.5n 5.8725u 1352.5n 5.8725u 1353.5n 0
+ 1402.5n 0 1403.5n 7.695u 1452.5n 7.695u 1453.5n 0
+ 1502.5n 0 1503.5n 8.91u 1552.5n 8.91u 1553.5n 0
+ 1602.5n 0 1603.5n 12.555u 1652.5n 12.555u 1653.5n 0
+ 1702.5n 0 1703.5n 16.2u 1752.5n 16.2u 1753.5n 0
+ 1802.5n 0 1803.5n 19.845u 1852.5n 19.845u 1853.5n 0
+ 1902.5n 0 1903.5n 23.49u 1952.5n 23.49u 1953.5n 0
+ 2002.5n 0 2003.5n 25.92u 2052.5n 25.92u 2053.5n 0
+ 2102.5n 0 2103.5n 33.21u 2152.5n 33.21u 2153.5n 0
+ 2202.5n 0 2203.5n 40.5u 2252.5n 40.5u 2253.5n 0
+ 2302.5n 0 2303.5n 47.79u 2352.5n 47.79u 2353.5n 0
+ 2402.5n 0 2403.5n 55.08u 2452.5n 55.08u 2453.5n 0
+ 2502.5n 0 2503.5n 59.94u 2552.5n 59.94u 2553.5n 0
+ 2602.5n 0 2603.5n 74.52u 2652.5n 74.52u 2653.5n 0
+ 2702.5n 0 2703.5n 89.1u 2752.5n 89.1u 2753.5n 0
+ 2802.5n 0 2803.5n 103.68u 2852.5n 103.68u 2853.5n 0
+ 2902.5n 0 2903.5n 118.26u 2952.5n 118.26u 2953.5n 0
+ 3002.5n 0 3003.5n 124.625u 3052.5n 124.625u 3053.5n 0
+ 3102.5n 0 3103.5n 138.688u 3152.5n 138.688u 3153.5n 0
+ 3202.5n 0 3203.5n 152.75u 3252.5n 152.75u 3253.5n 0
+ 3302.5n 0 3303.5n 166.812u 3352.5n 166.812u 3353.5n 0
+ 3402.5n 0 3403.5n 180.875u 3452.5n 180.875u 3453.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
option klu
save v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43) v(xbias.held) v(xbias.xloop.amp) v(xbias.xloop.gate) v(xbias.diode)

* warm start
* two short runs with an idle line measure the reference at this corner, and each
* restarts the next from it. the mirror filter starts at the diode's mean, because on its
* own it settles in about 1 us at ss_cold. only the settled reference is taken from these
* runs, so they take a loose reltol. reset puts the line's pulses back and the header's
* options too, so klu is set again, with reltol 1e-3 and trtol 30 for the record: the
* error ratio moves by at most 0.005 against the header's 1e-4 and trtol 7.
foreach length 1.2u 0.8u
  alter @iin[pwl] = [ 0 0 1u 0 ]
  option reltol=5e-2
  tran 0.1n $length 0 10n
  let last = length(time) - 1
  let window = $length - 0.4u
  let first = mean(time lt window) * length(time)
  let area = integ(v(xbias.diode))
  let diode = (area[last] - area[first]) / (time[last] - time[first])
  let held = v(xbias.held)[last]
  let amp = v(xbias.xloop.amp)[last]
  let gate = v(xbias.xloop.gate)[last]
  alterparam reference_held = $&held
  alterparam reference_amp = $&amp
  alterparam reference_gate = $&gate
  alterparam reference_diode = $&diode
  alterparam reference_mirror = $&diode
  reset
  option klu reltol=1e-3 trtol=30
end

* record
tran 0.1n 3660n 0 2n
linearize v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
let time = time - 800n
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
.endc

.end
