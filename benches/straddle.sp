2 pC pulse centred on a slice boundary

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* The reference starts from .ic near its settled state and needs up to 4 us to settle
* at ss_cold, so slice 0 starts at 4.8 us, on CapID 0, and so does the record.
* aligned 1 and 2 pC set range 2's gain, then 2 pC is centred on the start of slice 15
iin line vss pwl(0 0
+ 5602.5n 0 5603.5n 20u 5652.5n 20u 5653.5n 0
+ 5902.5n 0 5903.5n 40u 5952.5n 40u 5953.5n 0
+ 6277.5n 0 6278.5n 40u 6327.5n 40u 6328.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
save v(vdd) v(cap20) v(cap21) v(cap22) v(cap23)
tran 0.1n 7200n 0 2n
linearize v(vdd) v(cap20) v(cap21) v(cap22) v(cap23)
let time = time - 4.8u
set wr_singlescale
set wr_vecnames
wrdata straddle.txt v(vdd) v(cap20) v(cap21) v(cap22) v(cap23)
.endc

.end
