five-point linearity of every range

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* detector line
* The reference starts from .ic near its settled state and needs up to 4 us to settle
* at ss_cold, so slice 0 starts at 4.8 us, on CapID 0, and so does the record.
iin line vss pwl(0 0
+ 5002.5n 0 5003.5n 0.405u 5052.5n 0.405u 5053.5n 0
+ 5102.5n 0 5103.5n 2.2275u 5152.5n 2.2275u 5153.5n 0
+ 5202.5n 0 5203.5n 4.05u 5252.5n 4.05u 5253.5n 0
+ 5302.5n 0 5303.5n 5.8725u 5352.5n 5.8725u 5353.5n 0
+ 5402.5n 0 5403.5n 7.695u 5452.5n 7.695u 5453.5n 0
+ 5502.5n 0 5503.5n 8.91u 5552.5n 8.91u 5553.5n 0
+ 5602.5n 0 5603.5n 12.555u 5652.5n 12.555u 5653.5n 0
+ 5702.5n 0 5703.5n 16.2u 5752.5n 16.2u 5753.5n 0
+ 5802.5n 0 5803.5n 19.845u 5852.5n 19.845u 5853.5n 0
+ 5902.5n 0 5903.5n 23.49u 5952.5n 23.49u 5953.5n 0
+ 6002.5n 0 6003.5n 25.92u 6052.5n 25.92u 6053.5n 0
+ 6102.5n 0 6103.5n 33.21u 6152.5n 33.21u 6153.5n 0
+ 6202.5n 0 6203.5n 40.5u 6252.5n 40.5u 6253.5n 0
+ 6302.5n 0 6303.5n 47.79u 6352.5n 47.79u 6353.5n 0
+ 6402.5n 0 6403.5n 55.08u 6452.5n 55.08u 6453.5n 0
+ 6502.5n 0 6503.5n 59.94u 6552.5n 59.94u 6553.5n 0
+ 6602.5n 0 6603.5n 74.52u 6652.5n 74.52u 6653.5n 0
+ 6702.5n 0 6703.5n 89.1u 6752.5n 89.1u 6753.5n 0
+ 6802.5n 0 6803.5n 103.68u 6852.5n 103.68u 6853.5n 0
+ 6902.5n 0 6903.5n 118.26u 6952.5n 118.26u 6953.5n 0
+ 7002.5n 0 7003.5n 124.625u 7052.5n 124.625u 7053.5n 0
+ 7102.5n 0 7103.5n 138.688u 7152.5n 138.688u 7153.5n 0
+ 7202.5n 0 7203.5n 152.75u 7252.5n 152.75u 7253.5n 0
+ 7302.5n 0 7303.5n 166.812u 7352.5n 166.812u 7353.5n 0
+ 7402.5n 0 7403.5n 180.875u 7452.5n 180.875u 7453.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
save v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
tran 0.1n 7800n 0 2n
linearize v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
let time = time - 4.8u
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
.endc

.end
