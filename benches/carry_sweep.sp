carry of aligned pulses from 50 fC to 9 pC

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* The reference starts from .ic near its settled state and needs up to 4 us to settle
* at ss_cold, so slice 0 starts at 4.8 us, on CapID 0, and so does the record.
* each pulse is followed by the slice that it carries into and by one empty slice
iin line vss pwl(0 0
+ 5202.5n 0 5203.5n 1u 5252.5n 1u 5253.5n 0
+ 5502.5n 0 5503.5n 2u 5552.5n 2u 5553.5n 0
+ 5802.5n 0 5803.5n 4u 5852.5n 4u 5853.5n 0
+ 6102.5n 0 6103.5n 6u 6152.5n 6u 6153.5n 0
+ 6402.5n 0 6403.5n 8u 6452.5n 8u 6453.5n 0
+ 6702.5n 0 6703.5n 10u 6752.5n 10u 6753.5n 0
+ 7002.5n 0 7003.5n 12u 7052.5n 12u 7053.5n 0
+ 7302.5n 0 7303.5n 14u 7352.5n 14u 7353.5n 0
+ 7602.5n 0 7603.5n 16u 7652.5n 16u 7653.5n 0
+ 7902.5n 0 7903.5n 20u 7952.5n 20u 7953.5n 0
+ 8202.5n 0 8203.5n 24u 8252.5n 24u 8253.5n 0
+ 8502.5n 0 8503.5n 30u 8552.5n 30u 8553.5n 0
+ 8802.5n 0 8803.5n 40u 8852.5n 40u 8853.5n 0
+ 9102.5n 0 9103.5n 80u 9152.5n 80u 9153.5n 0
+ 9402.5n 0 9403.5n 180u 9452.5n 180u 9453.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
save v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0)
tran 0.1n 10400n 0 2n
linearize v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0)
let time = time - 4.8u
set wr_singlescale
set wr_vecnames
wrdata carry_sweep.txt v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(out0)
.endc

.end
