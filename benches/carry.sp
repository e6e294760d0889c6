carry of a 2 pC pulse into the next slice

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* The reference starts from .ic near its settled state and needs up to 4 us to settle
* at ss_cold, so slice 0 starts at 4.8 us, on CapID 0, and so does the record.
* 0.1 and 0.2 pC set range 0's gain, then 2 pC carries into slice 11 on CapID 3
iin line vss pwl(0 0
+ 5202.5n 0 5203.5n 2u 5252.5n 2u 5253.5n 0
+ 5502.5n 0 5503.5n 4u 5552.5n 4u 5553.5n 0
+ 5802.5n 0 5803.5n 40u 5852.5n 40u 5853.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
save v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0)
tran 0.1n 6700n 0 2n
linearize v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0)
let time = time - 4.8u
set wr_singlescale
set wr_vecnames
wrdata carry.txt v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0)
.endc

.end
