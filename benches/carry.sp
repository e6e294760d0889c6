carry of aligned pulses from 50 fC to 9 pC into the next slice, and a 2 pC pulse centred on a slice boundary

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* After the warm start below, the record starts 0.8 us into the run, on CapID 0, with
* slice 0.
* each pulse is followed by the slice that it carries into and by one empty slice; after
* four empty slices, 2 pC is centred on the INT handover into slice 54, and four empty
* slices follow the slice that it carries into
iin line vss pwl(0 0
+ 1202.5n 0 1203.5n 1u 1252.5n 1u 1253.5n 0
+ 1502.5n 0 1503.5n 2u 1552.5n 2u 1553.5n 0
+ 1802.5n 0 1803.5n 4u 1852.5n 4u 1853.5n 0
+ 2102.5n 0 2103.5n 6u 2152.5n 6u 2153.5n 0
+ 2402.5n 0 2403.5n 8u 2452.5n 8u 2453.5n 0
+ 2702.5n 0 2703.5n 10u 2752.5n 10u 2753.5n 0
+ 3002.5n 0 3003.5n 12u 3052.5n 12u 3053.5n 0
+ 3302.5n 0 3303.5n 14u 3352.5n 14u 3353.5n 0
+ 3602.5n 0 3603.5n 16u 3652.5n 16u 3653.5n 0
+ 3902.5n 0 3903.5n 20u 3952.5n 20u 3953.5n 0
+ 4202.5n 0 4203.5n 24u 4252.5n 24u 4253.5n 0
+ 4502.5n 0 4503.5n 30u 4552.5n 30u 4553.5n 0
+ 4802.5n 0 4803.5n 40u 4852.5n 40u 4853.5n 0
+ 5102.5n 0 5103.5n 80u 5152.5n 80u 5153.5n 0
+ 5402.5n 0 5403.5n 180u 5452.5n 180u 5453.5n 0
+ 6177.5n 0 6178.5n 40u 6227.5n 40u 6228.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
option klu
save v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0) v(cap20) v(cap21) v(cap22) v(cap23) v(xbias.held) v(xbias.xloop.amp) v(xbias.xloop.gate) v(xbias.diode)

* warm start
* two short runs with an idle line measure the reference at this corner, and each
* restarts the next from it. the mirror filter starts at the diode's mean, because on its
* own it settles in about 1 us at ss_cold. only the settled reference is taken from these
* runs, so they take a loose reltol. reset puts the line's pulses back and the header's
* options too, so klu is set again and the record runs at the header's reltol, with
* trtol 15 in place of 7: the 2 pC carry moves by 0.003 to 0.014 % of the charge.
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
  option klu trtol=15
end

* record
tran 0.1n 6960n 0 2n
linearize v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0) v(cap20) v(cap21) v(cap22) v(cap23)
let time = time - 800n
set wr_singlescale
set wr_vecnames
wrdata carry.txt v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0) v(cap20) v(cap21) v(cap22) v(cap23)
.endc

.end
