split ratio of the front end with a 1 pC pulse

* bank and bias for a configuration that lists the core alone
.include ../blocks/integrator_bank.sp
.include ../blocks/trim_dac.sp

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* The reference starts from .ic near its settled state and gets 1.6 us, which leaves a
* drift of well under 1 % a slice at ff_hot; the empty slices on either side of the pulse
* cancel what is left of it. Slice 0 starts at 1.6 us, on CapID 0, and so does the record.
iin line vss pwl(0 0
+ 1802.5n 0 1803.5n 20u 1852.5n 20u 1853.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
tran 0.1n 2110n 0 2n
linearize i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
let time = time - 1.6u
set wr_singlescale
set wr_vecnames
wrdata split.txt i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
.endc

.end
