input-referred noise of the front end, .noise estimate

.param vdd=1.8

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* detector line
iin line vss dc 0 ac 1
cline line vss 10p
rline line in 50

* input sink as a mirror like the bias block's, so that its noise is counted
isource vdd sinkdiode 1u
xsinkdiode sinkdiode sinkdiode vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=2 ad=2.15 as=2.15 pd=15.4 ps=15.4
xsinkfilter sinkdiode sinkgate vss sky130_fd_pr__res_high_po w=0.35 l=150
xsinkcap sinkgate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsink in sinkgate vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* other bias sinks
ibias_core ib_core vss 5u
ibias_bank ib_bank vss 2u

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise is a .noise estimate at the operating point of an integrating range, taken in the
* channel reset state where capid 0 feeds its reset device.
xcore in core0 core1 core2 core3 core4 ib_core vdd vss core
vprobe0 core0 out0 0
vprobe1 core1 out1 0
vprobe2 core2 out2 0
vprobe3 core3 out3 0
vprobe4 core4 out4 0
xbank out0 out1 out2 out3 out4 cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ int0 int1 int2 int3 rst0 rst1 rst2 rst3 ib_bank vdd vss integrator_bank

* sensing loads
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

* static controls
vint0 int0 vss {vdd}
vint1 int1 vss 0
vint2 int2 vss 0
vint3 int3 vss 0
vrst0 rst0 vss {vdd}
vrst1 rst1 vss {vdd}
vrst2 rst2 vss {vdd}
vrst3 rst3 vss {vdd}

* out0 current as a voltage, 1 V per A
hsense sense vss vprobe0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let share = mag(v(sense))
wrdata share.txt share
noise v(sense) iin dec 40 1k 1g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
