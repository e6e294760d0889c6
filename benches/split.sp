split ratio of the front end with a 1 pC pulse

* bank and bias for a configuration that lists the core alone
.include ../blocks/integrator_bank.sp
.include ../blocks/trim_dac.sp

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* After the warm start below, the record starts 0.4 us into the run, on CapID 0, with
* slice 0. The empty slices on either side of the pulse cancel the drift that is left.
iin line vss pwl(0 0
+ 602.5n 0 603.5n 20u 652.5n 20u 653.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
option klu reltol=1e-3
save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) v(xbias.held) v(xbias.xloop.amp) v(xbias.xloop.gate) v(xbias.diode)

* warm start
* one short run with an idle line measures the reference at this corner, and the
* record restarts from it. the mirror filter starts at the diode's mean, because on its
* own it settles in about 1 us at ss_cold. only the settled reference is taken from this
* run, so it takes a loose reltol. reset puts the line's pulse back and the header's
* options too, so klu and reltol are set again.
alter @iin[pwl] = [ 0 0 1u 0 ]
option reltol=5e-2
tran 0.1n 1.2u 0 10n
let last = length(time) - 1
let first = mean(time lt 0.8u) * length(time)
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
option klu reltol=1e-3

* record
tran 0.1n 910n 0 2n
linearize i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
let time = time - 0.4u
set wr_singlescale
set wr_vecnames
wrdata split.txt i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
.endc

.end
