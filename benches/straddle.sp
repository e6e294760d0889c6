2 pC pulse centred on a slice boundary

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* After the warm start below, the record starts 0.8 us into the run, on CapID 0, with
* slice 0.
* aligned 1 and 2 pC set range 2's gain, then 2 pC is centred on the start of slice 11
iin line vss pwl(0 0
+ 1202.5n 0 1203.5n 20u 1252.5n 20u 1253.5n 0
+ 1502.5n 0 1503.5n 40u 1552.5n 40u 1553.5n 0
+ 1877.5n 0 1878.5n 40u 1927.5n 40u 1928.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
option klu
save v(vdd) v(cap20) v(cap21) v(cap22) v(cap23) v(xbias.held) v(xbias.xloop.amp) v(xbias.xloop.gate) v(xbias.diode)

* warm start
* two short runs with an idle line measure the reference at this corner, and each
* restarts the next from it. the mirror filter starts at the diode's mean, because on its
* own it settles in about 1 us at ss_cold. reset puts the line's pulses back and the
* header's options too, so klu is set again.
foreach length 1.2u 0.8u
  alter @iin[pwl] = [ 0 0 1u 0 ]
  tran 0.1n $length 0 2n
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
  option klu
end

* record
tran 0.1n 2660n 0 2n
linearize v(vdd) v(cap20) v(cap21) v(cap22) v(cap23)
let time = time - 800n
set wr_singlescale
set wr_vecnames
wrdata straddle.txt v(vdd) v(cap20) v(cap21) v(cap22) v(cap23)
.endc

.end
