five-point linearity of every range

.param vdd=1.8

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* detector line
iin line vss pwl(1000n 0 1202.5n 0 1203.5n 0.405u 1252.5n 0.405u 1253.5n 0
+ 1302.5n 0 1303.5n 2.2275u 1352.5n 2.2275u 1353.5n 0
+ 1402.5n 0 1403.5n 4.05u 1452.5n 4.05u 1453.5n 0
+ 1502.5n 0 1503.5n 5.8725u 1552.5n 5.8725u 1553.5n 0
+ 1602.5n 0 1603.5n 7.695u 1652.5n 7.695u 1653.5n 0
+ 1702.5n 0 1703.5n 8.91u 1752.5n 8.91u 1753.5n 0
+ 1802.5n 0 1803.5n 12.555u 1852.5n 12.555u 1853.5n 0
+ 1902.5n 0 1903.5n 16.2u 1952.5n 16.2u 1953.5n 0
+ 2002.5n 0 2003.5n 19.845u 2052.5n 19.845u 2053.5n 0
+ 2102.5n 0 2103.5n 23.49u 2152.5n 23.49u 2153.5n 0
+ 2202.5n 0 2203.5n 25.92u 2252.5n 25.92u 2253.5n 0
+ 2302.5n 0 2303.5n 33.21u 2352.5n 33.21u 2353.5n 0
+ 2402.5n 0 2403.5n 40.5u 2452.5n 40.5u 2453.5n 0
+ 2502.5n 0 2503.5n 47.79u 2552.5n 47.79u 2553.5n 0
+ 2602.5n 0 2603.5n 55.08u 2652.5n 55.08u 2653.5n 0
+ 2702.5n 0 2703.5n 59.94u 2752.5n 59.94u 2753.5n 0
+ 2802.5n 0 2803.5n 74.52u 2852.5n 74.52u 2853.5n 0
+ 2902.5n 0 2903.5n 89.1u 2952.5n 89.1u 2953.5n 0
+ 3002.5n 0 3003.5n 103.68u 3052.5n 103.68u 3053.5n 0
+ 3102.5n 0 3103.5n 118.26u 3152.5n 118.26u 3153.5n 0
+ 3202.5n 0 3203.5n 124.62u 3252.5n 124.62u 3253.5n 0
+ 3302.5n 0 3303.5n 138.69u 3352.5n 138.69u 3353.5n 0
+ 3402.5n 0 3403.5n 152.75u 3452.5n 152.75u 3453.5n 0
+ 3502.5n 0 3503.5n 166.81u 3552.5n 166.81u 3553.5n 0
+ 3602.5n 0 3603.5n 180.87u 3652.5n 180.87u 3653.5n 0)
cline line vss 10p
rline line in 50

* bias: trim_dac at code 16 with a 30 uA res_high_po divider for its window-top tap
xladder_top vdd vtop vss sky130_fd_pr__res_high_po w=1.41 l=88
xladder_bottom vtop vss vss sky130_fd_pr__res_high_po w=1.41 l=176
vclock clock vss pulse(0 {vdd} -0.5n 1n 1n 49n 100n)
rclock clock clk 50
vtrim_high trim_high vss {vdd}
vtrim_low trim_low vss 0
xbias clk trim_low trim_low trim_low trim_low trim_high vtop in ib_core ib_bank ib_range ib_flash vdd vss vpre trim_dac

* the comparator and flash bias sinks end in diodes like those of their blocks
xload_range ib_range ib_range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_flash ib_flash ib_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the reference starts near its settled state and gets 1 us to settle before the
* first slice, so every stimulus below starts 1 us late
.ic v(xbias.held)={vdd*2/3} v(xbias.xloop.amp)={vdd*2/3+0.06}
+ v(xbias.xloop.gate)=0.52 v(xbias.diode)=0.54 v(xbias.mirror)=0.54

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
vint0 int0_src vss pwl(1000n {vdd} 1102n {vdd} 1103n 0 1402n 0 1403n {vdd} 1502n {vdd} 1503n 0 1802n 0 1803n {vdd} 1902n {vdd} 1903n 0 2202n 0 2203n {vdd} 2302n {vdd} 2303n 0 2602n 0 2603n {vdd} 2702n {vdd} 2703n 0 3002n 0 3003n {vdd} 3102n {vdd} 3103n 0 3402n 0 3403n {vdd} 3502n {vdd} 3503n 0 3802n 0 3803n {vdd})
rint0 int0_src int0 200
vrst0 rst0_src vss pwl(1000n {vdd} 1102n {vdd} 1103n 0 1302n 0 1303n {vdd} 1402n {vdd} 1403n 0 1702n 0 1703n {vdd} 1802n {vdd} 1803n 0 2102n 0 2103n {vdd} 2202n {vdd} 2203n 0 2502n 0 2503n {vdd} 2602n {vdd} 2603n 0 2902n 0 2903n {vdd} 3002n {vdd} 3003n 0 3302n 0 3303n {vdd} 3402n {vdd} 3403n 0 3702n 0 3703n {vdd} 3802n {vdd} 3803n 0)
rrst0 rst0_src rst0 200
vint1 int1_src vss pwl(1000n 0 1102n 0 1103n {vdd} 1202n {vdd} 1203n 0 1502n 0 1503n {vdd} 1602n {vdd} 1603n 0 1902n 0 1903n {vdd} 2002n {vdd} 2003n 0 2302n 0 2303n {vdd} 2402n {vdd} 2403n 0 2702n 0 2703n {vdd} 2802n {vdd} 2803n 0 3102n 0 3103n {vdd} 3202n {vdd} 3203n 0 3502n 0 3503n {vdd} 3602n {vdd} 3603n 0)
rint1 int1_src int1 200
vrst1 rst1_src vss pwl(1000n {vdd} 1102n {vdd} 1103n 0 1402n 0 1403n {vdd} 1502n {vdd} 1503n 0 1802n 0 1803n {vdd} 1902n {vdd} 1903n 0 2202n 0 2203n {vdd} 2302n {vdd} 2303n 0 2602n 0 2603n {vdd} 2702n {vdd} 2703n 0 3002n 0 3003n {vdd} 3102n {vdd} 3103n 0 3402n 0 3403n {vdd} 3502n {vdd} 3503n 0 3802n 0 3803n {vdd})
rrst1 rst1_src rst1 200
vint2 int2_src vss pwl(1000n 0 1202n 0 1203n {vdd} 1302n {vdd} 1303n 0 1602n 0 1603n {vdd} 1702n {vdd} 1703n 0 2002n 0 2003n {vdd} 2102n {vdd} 2103n 0 2402n 0 2403n {vdd} 2502n {vdd} 2503n 0 2802n 0 2803n {vdd} 2902n {vdd} 2903n 0 3202n 0 3203n {vdd} 3302n {vdd} 3303n 0 3602n 0 3603n {vdd} 3702n {vdd} 3703n 0)
rint2 int2_src int2 200
vrst2 rst2_src vss pwl(1000n {vdd} 1202n {vdd} 1203n 0 1502n 0 1503n {vdd} 1602n {vdd} 1603n 0 1902n 0 1903n {vdd} 2002n {vdd} 2003n 0 2302n 0 2303n {vdd} 2402n {vdd} 2403n 0 2702n 0 2703n {vdd} 2802n {vdd} 2803n 0 3102n 0 3103n {vdd} 3202n {vdd} 3203n 0 3502n 0 3503n {vdd} 3602n {vdd} 3603n 0)
rrst2 rst2_src rst2 200
vint3 int3_src vss pwl(1000n 0 1302n 0 1303n {vdd} 1402n {vdd} 1403n 0 1702n 0 1703n {vdd} 1802n {vdd} 1803n 0 2102n 0 2103n {vdd} 2202n {vdd} 2203n 0 2502n 0 2503n {vdd} 2602n {vdd} 2603n 0 2902n 0 2903n {vdd} 3002n {vdd} 3003n 0 3302n 0 3303n {vdd} 3402n {vdd} 3403n 0 3702n 0 3703n {vdd} 3802n {vdd} 3803n 0)
rint3 int3_src int3 200
vrst3 rst3_src vss pwl(1000n {vdd} 1102n {vdd} 1103n 0 1202n 0 1203n {vdd} 1302n {vdd} 1303n 0 1602n 0 1603n {vdd} 1702n {vdd} 1703n 0 2002n 0 2003n {vdd} 2102n {vdd} 2103n 0 2402n 0 2403n {vdd} 2502n {vdd} 2503n 0 2802n 0 2803n {vdd} 2902n {vdd} 2903n 0 3202n 0 3203n {vdd} 3302n {vdd} 3303n 0 3602n 0 3603n {vdd} 3702n {vdd} 3703n 0)
rrst3 rst3_src rst3 200

.control
set num_threads=1
save v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
tran 0.1n 3800n
linearize v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
let time = time - 1u
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
.endc

.end
