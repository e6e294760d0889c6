five-point linearity of every range

.param vdd=1.8

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* detector line
iin line vss pwl(0 0 202.5n 0 203.5n 0.32u 252.5n 0.32u
+ 253.5n 0 302.5n 0 303.5n 1.76u 352.5n 1.76u
+ 353.5n 0 402.5n 0 403.5n 3.2u 452.5n 3.2u
+ 453.5n 0 502.5n 0 503.5n 4.64u 552.5n 4.64u
+ 553.5n 0 602.5n 0 603.5n 6.08u 652.5n 6.08u
+ 653.5n 0 702.5n 0 703.5n 7.05u 752.5n 7.05u
+ 753.5n 0 802.5n 0 803.5n 9.975u 852.5n 9.975u
+ 853.5n 0 902.5n 0 903.5n 12.9u 952.5n 12.9u
+ 953.5n 0 1002.5n 0 1003.5n 15.825u 1052.5n 15.825u
+ 1053.5n 0 1102.5n 0 1103.5n 18.75u 1152.5n 18.75u
+ 1153.5n 0 1202.5n 0 1203.5n 20.7u 1252.5n 20.7u
+ 1253.5n 0 1302.5n 0 1303.5n 26.55u 1352.5n 26.55u
+ 1353.5n 0 1402.5n 0 1403.5n 32.4u 1452.5n 32.4u
+ 1453.5n 0 1502.5n 0 1503.5n 38.25u 1552.5n 38.25u
+ 1553.5n 0 1602.5n 0 1603.5n 44.1u 1652.5n 44.1u
+ 1653.5n 0 1702.5n 0 1703.5n 47.99u 1752.5n 47.99u
+ 1753.5n 0 1802.5n 0 1803.5n 59.645u 1852.5n 59.645u
+ 1853.5n 0 1902.5n 0 1903.5n 71.3u 1952.5n 71.3u
+ 1953.5n 0 2002.5n 0 2003.5n 82.955u 2052.5n 82.955u
+ 2053.5n 0 2102.5n 0 2103.5n 94.61u 2152.5n 94.61u
+ 2153.5n 0 2202.5n 0 2203.5n 102.34u 2252.5n 102.34u
+ 2253.5n 0 2302.5n 0 2303.5n 125.47u 2352.5n 125.47u
+ 2353.5n 0 2402.5n 0 2403.5n 148.6u 2452.5n 148.6u
+ 2453.5n 0 2502.5n 0 2503.5n 171.73u 2552.5n 171.73u
+ 2553.5n 0 2602.5n 0 2603.5n 194.86u 2652.5n 194.86u
+ 2653.5n 0)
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
vint0 int0_src vss pwl(0n {vdd} 102n {vdd} 103n 0 402n 0 403n {vdd} 502n {vdd} 503n 0 802n 0 803n {vdd} 902n {vdd} 903n 0 1202n 0 1203n {vdd} 1302n {vdd} 1303n 0 1602n 0 1603n {vdd} 1702n {vdd} 1703n 0 2002n 0 2003n {vdd} 2102n {vdd} 2103n 0 2402n 0 2403n {vdd} 2502n {vdd} 2503n 0 2802n 0 2803n {vdd})
rint0 int0_src int0 200
vrst0 rst0_src vss pwl(0n {vdd} 102n {vdd} 103n 0 302n 0 303n {vdd} 402n {vdd} 403n 0 702n 0 703n {vdd} 802n {vdd} 803n 0 1102n 0 1103n {vdd} 1202n {vdd} 1203n 0 1502n 0 1503n {vdd} 1602n {vdd} 1603n 0 1902n 0 1903n {vdd} 2002n {vdd} 2003n 0 2302n 0 2303n {vdd} 2402n {vdd} 2403n 0 2702n 0 2703n {vdd} 2802n {vdd} 2803n 0)
rrst0 rst0_src rst0 200
vint1 int1_src vss pwl(0n 0 102n 0 103n {vdd} 202n {vdd} 203n 0 502n 0 503n {vdd} 602n {vdd} 603n 0 902n 0 903n {vdd} 1002n {vdd} 1003n 0 1302n 0 1303n {vdd} 1402n {vdd} 1403n 0 1702n 0 1703n {vdd} 1802n {vdd} 1803n 0 2102n 0 2103n {vdd} 2202n {vdd} 2203n 0 2502n 0 2503n {vdd} 2602n {vdd} 2603n 0)
rint1 int1_src int1 200
vrst1 rst1_src vss pwl(0n {vdd} 102n {vdd} 103n 0 402n 0 403n {vdd} 502n {vdd} 503n 0 802n 0 803n {vdd} 902n {vdd} 903n 0 1202n 0 1203n {vdd} 1302n {vdd} 1303n 0 1602n 0 1603n {vdd} 1702n {vdd} 1703n 0 2002n 0 2003n {vdd} 2102n {vdd} 2103n 0 2402n 0 2403n {vdd} 2502n {vdd} 2503n 0 2802n 0 2803n {vdd})
rrst1 rst1_src rst1 200
vint2 int2_src vss pwl(0n 0 202n 0 203n {vdd} 302n {vdd} 303n 0 602n 0 603n {vdd} 702n {vdd} 703n 0 1002n 0 1003n {vdd} 1102n {vdd} 1103n 0 1402n 0 1403n {vdd} 1502n {vdd} 1503n 0 1802n 0 1803n {vdd} 1902n {vdd} 1903n 0 2202n 0 2203n {vdd} 2302n {vdd} 2303n 0 2602n 0 2603n {vdd} 2702n {vdd} 2703n 0)
rint2 int2_src int2 200
vrst2 rst2_src vss pwl(0n {vdd} 202n {vdd} 203n 0 502n 0 503n {vdd} 602n {vdd} 603n 0 902n 0 903n {vdd} 1002n {vdd} 1003n 0 1302n 0 1303n {vdd} 1402n {vdd} 1403n 0 1702n 0 1703n {vdd} 1802n {vdd} 1803n 0 2102n 0 2103n {vdd} 2202n {vdd} 2203n 0 2502n 0 2503n {vdd} 2602n {vdd} 2603n 0)
rrst2 rst2_src rst2 200
vint3 int3_src vss pwl(0n 0 302n 0 303n {vdd} 402n {vdd} 403n 0 702n 0 703n {vdd} 802n {vdd} 803n 0 1102n 0 1103n {vdd} 1202n {vdd} 1203n 0 1502n 0 1503n {vdd} 1602n {vdd} 1603n 0 1902n 0 1903n {vdd} 2002n {vdd} 2003n 0 2302n 0 2303n {vdd} 2402n {vdd} 2403n 0 2702n 0 2703n {vdd} 2802n {vdd} 2803n 0)
rint3 int3_src int3 200
vrst3 rst3_src vss pwl(0n {vdd} 102n {vdd} 103n 0 202n 0 203n {vdd} 302n {vdd} 303n 0 602n 0 603n {vdd} 702n {vdd} 703n 0 1002n 0 1003n {vdd} 1102n {vdd} 1103n 0 1402n 0 1403n {vdd} 1502n {vdd} 1503n 0 1802n 0 1803n {vdd} 1902n {vdd} 1903n 0 2202n 0 2203n {vdd} 2302n {vdd} 2303n 0 2602n 0 2603n {vdd} 2702n {vdd} 2703n 0)
rrst3 rst3_src rst3 200

.control
set num_threads=1
save v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
tran 0.1n 2800n
linearize v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
.endc

.end
