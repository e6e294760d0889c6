.include splitter.sp
.include booster.sp

.subckt core in out0 out1 out2 out3 out4 ib_core vdd vss
xsplitter in vg vcas out0 out1 out2 out3 out4 vss splitter
xbooster in vg vcas ib_core vdd vss booster
.ends
