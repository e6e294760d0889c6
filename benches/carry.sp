carry of a 2 pC pulse into the next slice

.param vdd=1.8

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* detector line
iin line vss pwl(0 0 302.5n 0 303.5n 40u 352.5n 40u
+ 353.5n 0)
cline line vss 10p
rline line in 50

* bias sinks
ibias_in in vss 3.24u
ibias_core ib_core vss 5u
ibias_bank ib_bank vss 2u

* front end
* Every range output passes through a probe, because range 0 overloads at 1 pC and the
* split is then taken from the charge out of each range output, not from a held drop.
xcore in core0 core1 core2 core3 core4 ib_core vdd vss core
vprobe0 core0 out0 0
vprobe1 core1 out1 0
vprobe2 core2 out2 0
vprobe3 core3 out3 0
vprobe4 core4 out4 0
xbank out0 out1 out2 out3 out4 cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ int0 int1 int2 int3 rst0 rst1 rst2 rst3 ib_bank vdd vss integrator_bank

* sensing loads, 25 fF for the range comparator path and 25 fF for the flash path
crange00 cap00 vss 25f
cflash00 cap00 vss 25f
crange01 cap01 vss 25f
cflash01 cap01 vss 25f
crange02 cap02 vss 25f
cflash02 cap02 vss 25f
crange03 cap03 vss 25f
cflash03 cap03 vss 25f
crange10 cap10 vss 25f
cflash10 cap10 vss 25f
crange11 cap11 vss 25f
cflash11 cap11 vss 25f
crange12 cap12 vss 25f
cflash12 cap12 vss 25f
crange13 cap13 vss 25f
cflash13 cap13 vss 25f
crange20 cap20 vss 25f
cflash20 cap20 vss 25f
crange21 cap21 vss 25f
cflash21 cap21 vss 25f
crange22 cap22 vss 25f
cflash22 cap22 vss 25f
crange23 cap23 vss 25f
cflash23 cap23 vss 25f
crange30 cap30 vss 25f
cflash30 cap30 vss 25f
crange31 cap31 vss 25f
cflash31 cap31 vss 25f
crange32 cap32 vss 25f
cflash32 cap32 vss 25f
crange33 cap33 vss 25f
cflash33 cap33 vss 25f
crange40 cap40 vss 25f
cflash40 cap40 vss 25f
crange41 cap41 vss 25f
cflash41 cap41 vss 25f
crange42 cap42 vss 25f
cflash42 cap42 vss 25f
crange43 cap43 vss 25f
cflash43 cap43 vss 25f

* control from the channel logic
vint0 int0_src vss pwl(0n {vdd} 102n {vdd} 103n 0 402n 0 403n {vdd} 502n {vdd} 503n 0)
rint0 int0_src int0 200
vrst0 rst0_src vss pwl(0n {vdd} 102n {vdd} 103n 0 302n 0 303n {vdd} 402n {vdd} 403n 0)
rrst0 rst0_src rst0 200
vint1 int1_src vss pwl(0n 0 102n 0 103n {vdd} 202n {vdd} 203n 0 502n 0 503n {vdd} 602n {vdd} 603n 0)
rint1 int1_src int1 200
vrst1 rst1_src vss pwl(0n {vdd} 102n {vdd} 103n 0 402n 0 403n {vdd} 502n {vdd} 503n 0)
rrst1 rst1_src rst1 200
vint2 int2_src vss pwl(0n 0 202n 0 203n {vdd} 302n {vdd} 303n 0 602n 0 603n {vdd})
rint2 int2_src int2 200
vrst2 rst2_src vss pwl(0n {vdd} 202n {vdd} 203n 0 502n 0 503n {vdd} 602n {vdd} 603n 0)
rrst2 rst2_src rst2 200
vint3 int3_src vss pwl(0n 0 302n 0 303n {vdd} 402n {vdd} 403n 0)
rint3 int3_src int3 200
vrst3 rst3_src vss pwl(0n {vdd} 102n {vdd} 103n 0 202n 0 203n {vdd} 302n {vdd} 303n 0 602n 0 603n {vdd})
rrst3 rst3_src rst3 200

.control
set num_threads=1
save v(vdd) v(cap00) v(cap02) v(out0)
tran 0.1n 600n
linearize v(vdd) v(cap00) v(cap02) v(out0)
set wr_singlescale
set wr_vecnames
wrdata carry.txt v(vdd) v(cap00) v(cap02) v(out0)
.endc

.end
