input-referred noise of the front end, .noise estimate

.param vdd=1.8

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* detector line
iin line vss dc 0 ac 1
cline line vss 10p
rline line in 50

* bias
* the trim dac gives the input sink, ib_core and ib_bank from its own mirror, as in the
* channel, with the trim at 16. its switched-capacitor reference cannot hold an operating
* point in .noise, so the clock stays low and a current into the reference's mirror
* diode stands in for it: the charge c*(vdd - vtop) a period that the reference delivers
* in steady state, from the reference capacitor's own value at the corner and
* vtop = 2/3 vdd, the flash ladder's ratio (64 of its 96 units). that current is ideal,
* so the reference's own noise is left out.
vclock clk vss 0
vtrim_high trim4 vss {vdd}
vtrim3 trim3 vss 0
vtrim2 trim2 vss 0
vtrim1 trim1 vss 0
vtrim0 trim0 vss 0
vtop vtop vss {vdd*2/3}
xtrim clk trim0 trim1 trim2 trim3 trim4 vtop in ib_core ib_bank ib_range ib_flash vdd vss vpre trim_dac
iref vdd xtrim.diode 3.6u
vrange ib_range vss {vdd/2}
vflash ib_flash vss {vdd/2}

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
* reference current at this corner; the mim capacitor is a c inside the kit's subcircuit
op
let cref = @c.xtrim.xcref.c1[capacitance]
let iref = cref * v(vdd) / 3 * 10e6
alter @iref[dc] = iref
let reference_ua = iref * 1e6
echo "reference_ua = $&reference_ua"
ac lin 1 1k 1k
let share = mag(v(sense))
wrdata share.txt share
noise v(sense) iin dec 40 1k 1g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
