* bias reference and pedestal trim

* logic gates
.subckt trim_inverter in out vdd vss wn=0.42 wp=0.84
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt trim_nor a b out vdd vss
xmna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, four times the nfet
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends

* non-overlapping phases
* reset_n is low while clk is high and dump_n while clk is low. each phase
* starts only after the other switch gate has been back at vdd for three gate
* delays, so vdd never reaches the held node.
.subckt trim_phases clk reset_n dump_n vdd vss
xin1 clk clk_n vdd vss trim_inverter
xin2 clk_n clk_buffered vdd vss trim_inverter

xnor1 clk_n phase2_late phase1 vdd vss trim_nor
xinv1 phase1 reset_n vdd vss trim_inverter wn=0.84 wp=1.68
xdel1a reset_n reset_a vdd vss trim_inverter
xdel1b reset_a reset_b vdd vss trim_inverter
xdel1c reset_b phase1_late vdd vss trim_inverter

xnor2 clk_buffered phase1_late phase2 vdd vss trim_nor
xinv2 phase2 dump_n vdd vss trim_inverter wn=0.84 wp=1.68
xdel2a dump_n dump_a vdd vss trim_inverter
xdel2b dump_a dump_b vdd vss trim_inverter
xdel2c dump_b phase2_late vdd vss trim_inverter
.ends

* reference amplifier loop
* the held node is the source of a pfet follower, so its pole sits near gm/C
* and the loop settles within a few microseconds. sense and node are joined in
* trim_dac and kept apart only to open the loop in the stability testbench.
.subckt trim_reference sense node vtop mirror vdd vss

* start bias
* a long pfet with its gate on vss biases the amplifier, so the loop has no
* zero-current state and needs no start-up circuit.
xmstart nbias vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.5 to 1 uA; l=20 has a negative pclm at ss
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for a quiet mirror

* amplifier
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the diode
xmin1 left vtop tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ moderate inversion, fast slew for its gm
xmin2 amp sense tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmload1 left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt leaves amp room up to 1.5 V
xmload2 amp left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccomp vss amp vss vss sky130_fd_pr__nfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.5 pF dominant pole

* level shift
xmshift vdd amp gate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drops amp by one vgs to the follower gate
xmshiftbias gate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower and reference diode
xmfollow mirror gate node vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion, low vsg and high gm
xchold vss node vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 pF, dump ripple about 30 mV
xmdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 64 trim units of 1/4
xcdiode mirror vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF; a mos gate this close to threshold gives little
.ends

.subckt trim_window_copy inp inn out nbias vdd vss
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58  $ 10 uA, short to keep the gate line light
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 2 mV pair offset
xm2 out inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt leaves the pair 0.5 V at ss_cold; wide, for a mirror level near the output
xm4 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcl vss out vss vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.5 pF, so the loop settles each precharge and preamp kick within about 15 ns
.ends

.subckt trim_dac clk trim0 trim1 trim2 trim3 trim4 vtop in ib_core ib_bank ib_range ib_flash vdd vss vpre

* switch phases
xphases clk reset_n dump_n vdd vss trim_phases

* switched-capacitor reference
xcref top vdd sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17  $ 0.60 pF, equal to a range 0 to 3 capacitor
xsreset top reset_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small for little charge injection
xsdump held dump_n top vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ lvt, still on at 1.14 V
xloop held held vtop diode vdd vss trim_reference

* gate filter
xrfilter diode vdd mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 70 kohm
xcfilter mirror vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF

* bias sinks
* shorter than the trim units to save area, so their widths come from simulation.
xmcore ib_core mirror vss vss sky130_fd_pr__nfet_01v8 w=58.68 l=2 ad=17.02 as=17.02 pd=117.94 ps=117.94  $ 5 uA
xmbank ib_bank mirror vss vss sky130_fd_pr__nfet_01v8 w=23.58 l=2 ad=6.84 as=6.84 pd=47.74 ps=47.74  $ 2 uA
xmrange ib_range mirror vss vss sky130_fd_pr__nfet_01v8 w=58.68 l=2 ad=17.02 as=17.02 pd=117.94 ps=117.94  $ 5 uA
xmflash ib_flash mirror vss vss sky130_fd_pr__nfet_01v8 w=119.61 l=2 ad=34.69 as=34.69 pd=239.8 ps=239.8  $ 10 uA

* window-top copy
* the flash precharges its mux nodes and, through its range taps, the range sampling
* nodes from this copy, and the range comparators compare against it. the charge
* that the sensing nodes return every period, which depends on what the slices held,
* and the kickback of the range preamps, which depends on the next slice, so stay
* off the ladder and the reference input. unity gain, so the loop is the amplifier's
* own; its tail sits on the sink gate line.
xcopy vtop vpre vpre mirror vdd vss trim_window_copy

* trim bits
xtb0 trim0 bit0_n vdd vss trim_inverter
xtc0 bit0_n bit0 vdd vss trim_inverter
xtb1 trim1 bit1_n vdd vss trim_inverter
xtc1 bit1_n bit1 vdd vss trim_inverter
xtb2 trim2 bit2_n vdd vss trim_inverter
xtc2 bit2_n bit2 vdd vss trim_inverter
xtb3 trim3 bit3_n vdd vss trim_inverter
xtc3 bit3_n bit3 vdd vss trim_inverter
xtb4 trim4 bit4_n vdd vss trim_inverter
xtc4 bit4_n bit4 vdd vss trim_inverter

* gate switches
* the bits are switched at the gate because only 0.2 V is left across the sink.
xgp0 mirror bit0 gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ carries no dc current
xgn0 gate0 bit0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp1 mirror bit1 gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn1 gate1 bit1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp2 mirror bit2 gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn2 gate2 bit2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp3 mirror bit3 gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn3 gate3 bit3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgp4 mirror bit4 gate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgn4 gate4 bit4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input sink, 48 fixed units and 1 to 16 per bit
* units are 1 um wide because narrower ones lose current to the narrow-width
* threshold shift and shrink the upper half of the trim range.
xmfixed in mirror vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 0.75 of the reference
xmbit0 in gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, 1/64 of the reference
xmbit1 in gate1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbit2 in gate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbit3 in gate3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbit4 in gate4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
cwclk clk vss 3f
cwtop top vss 3f
cwheld held vss 5f
cwmirror mirror vss 20f
cwin in vss 10f
cwcore ib_core vss 10f
cwbank ib_bank vss 10f
cwrange ib_range vss 10f
cwflash ib_flash vss 10f
cwvpre vpre vss 20f
.ends
