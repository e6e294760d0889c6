split ratio of the front end with a 1 pC pulse

.param vdd=1.8

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* detector line
iin line vss pwl(1000n 0 1202.5n 0 1203.5n 20u 1252.5n 20u
+ 1253.5n 0)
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
vint0 int0_src vss pwl(1000n {vdd} 1102n {vdd} 1103n 0)
rint0 int0_src int0 200
vrst0 rst0_src vss pwl(1000n {vdd} 1102n {vdd} 1103n 0 1302n 0 1303n {vdd})
rrst0 rst0_src rst0 200
vint1 int1_src vss pwl(1000n 0 1102n 0 1103n {vdd} 1202n {vdd} 1203n 0)
rint1 int1_src int1 200
vrst1 rst1_src vss pwl(1000n {vdd} 1102n {vdd} 1103n 0)
rrst1 rst1_src rst1 200
vint2 int2_src vss pwl(1000n 0 1202n 0 1203n {vdd} 1302n {vdd} 1303n 0)
rint2 int2_src int2 200
vrst2 rst2_src vss pwl(1000n {vdd} 1202n {vdd} 1203n 0)
rrst2 rst2_src rst2 200
vint3 int3_src vss pwl(1000n 0 1302n 0 1303n {vdd})
rint3 int3_src int3 200
vrst3 rst3_src vss pwl(1000n {vdd} 1102n {vdd} 1103n 0 1202n 0 1203n {vdd} 1302n {vdd} 1303n 0)
rrst3 rst3_src rst3 200

.control
set num_threads=1
save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
tran 0.1n 1305n
linearize i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
let time = time - 1u
set wr_singlescale
set wr_vecnames
wrdata split.txt i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
.endc

.end
