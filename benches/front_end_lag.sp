front-end lag from the line to the range capacitors, and recovery after 9 pC

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* After the warm start below, the record starts 0.8 us into the run, on CapID 0, with
* slice 0. Slices 0 to 3 are empty, and every pulse sits on CapID 0: 10 ns of 0.3 pC,
* then 50 ns pulses of 0.5, 0.2, 2 and 9 pC, and seven empty slices after the last.
iin line vss pwl(0 0
+ 1202.5n 0 1203.5n 30u 1212.5n 30u 1213.5n 0
+ 1602.5n 0 1603.5n 10u 1652.5n 10u 1653.5n 0
+ 2002.5n 0 2003.5n 4u 2052.5n 4u 2053.5n 0
+ 2402.5n 0 2403.5n 40u 2452.5n 40u 2453.5n 0
+ 2802.5n 0 2803.5n 180u 2852.5n 180u 2853.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
option klu
save v(vdd) v(line) v(in) v(xcore.vg) v(xcore.vcas) v(xbias.mirror) v(out0)
+ v(cap00) v(cap01) v(cap20) v(cap21) v(cap40) v(cap41)
+ v(xbias.held) v(xbias.xloop.amp) v(xbias.xloop.gate) v(xbias.diode)

* warm start, as in the carry bench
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
  option klu
end

* record
* the shape within the first 10 ns of a pulse needs a step ceiling of 0.2 ns
tran 0.05n 3600n 0 0.2n
linearize v(vdd) v(line) v(in) v(xcore.vg) v(xcore.vcas) v(xbias.mirror) v(out0) v(cap00) v(cap01) v(cap20) v(cap21) v(cap40) v(cap41)
let time = time - 800n
set wr_singlescale
set wr_vecnames
wrdata front_end_lag.txt v(vdd) v(line) v(in) v(xcore.vg) v(xcore.vcas) v(xbias.mirror) v(out0) v(cap00) v(cap01) v(cap20) v(cap21) v(cap40) v(cap41)
.endc

.end
