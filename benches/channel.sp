lipsplitcolumn channel: main sequence with the logic in d_cosim

.include $ROOT/blocks/channel.sp
* the logic with a start-up count of 8 periods (Makefile, BENCH_STARTUP), so that the
* sequence starts 2.4 us sooner than the logic's own count of 32 would let it
.model channel_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_cosim_bench"]

* the INT handover lags the clock edge by the bridges and the switch drivers, so each
* pulse is aligned to that handover rather than to the edge itself
.param tslice=2.5n

vdd vdd 0 {vdd}

* The reference starts from the settled state that the bench's warm start of the front
* end measures at this corner (benches/channel_bench.py puts it in place of these tt
* values), so the sequence meets a steady pedestal. Its start-up from a supply ramp is the
* startup bench, and the power-up run of the whole channel is benches/power_up.sp.
.ic v(xdut.xbias.held)={vdd*2/3} v(xdut.xbias.xloop.amp)={vdd*2/3+0.06}
+ v(xdut.xbias.xloop.gate)=0.52 v(xdut.xbias.diode)=0.54 v(xdut.xbias.mirror)=0.54
vclock clock 0 pulse(0 {vdd} -0.5n 1n 1n 49n 100n)
rclock clock clk 50
vreset reset 0 pwl(0 0 0.25u 0 0.251u {vdd})
rreset reset rst_n 1k

* trim at 16, nominal
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* detector line
isignal line 0 pwl(0 0
+ {tslice+1.1000e-6} 0 {tslice+1.1010e-6} 0.4e-6 {tslice+1.1500e-6} 0.4e-6 {tslice+1.1510e-6} 0
+ {tslice+1.2000e-6} 0 {tslice+1.2010e-6} 3e-6 {tslice+1.2500e-6} 3e-6 {tslice+1.2510e-6} 0
+ {tslice+1.3000e-6} 0 {tslice+1.3010e-6} 6.2e-6 {tslice+1.3500e-6} 6.2e-6 {tslice+1.3510e-6} 0
+ {tslice+1.4000e-6} 0 {tslice+1.4010e-6} 12e-6 {tslice+1.4500e-6} 12e-6 {tslice+1.4510e-6} 0
+ {tslice+1.5000e-6} 0 {tslice+1.5010e-6} 30e-6 {tslice+1.5500e-6} 30e-6 {tslice+1.5510e-6} 0
+ {tslice+1.6000e-6} 0 {tslice+1.6010e-6} 40e-6 {tslice+1.6500e-6} 40e-6 {tslice+1.6510e-6} 0
+ {tslice+1.8000e-6} 0 {tslice+1.8010e-6} 64e-6 {tslice+1.8500e-6} 64e-6 {tslice+1.8510e-6} 0
+ {tslice+1.9000e-6} 0 {tslice+1.9010e-6} 96e-6 {tslice+1.9500e-6} 96e-6 {tslice+1.9510e-6} 0
+ {tslice+2.0000e-6} 0 {tslice+2.0010e-6} 120e-6 {tslice+2.0500e-6} 120e-6 {tslice+2.0510e-6} 0
+ {tslice+2.1000e-6} 0 {tslice+2.1010e-6} 180e-6 {tslice+2.1500e-6} 180e-6 {tslice+2.1510e-6} 0)
cline line 0 10p
rline line in 50

xdut in clk rst_n trim0 trim1 trim2 trim3 trim4 capid0 capid1 exponent0 exponent1 exponent2
+ mantissa0 mantissa1 mantissa2 mantissa3 valid vdd 0 channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(capid0) v(capid1) v(exponent0) v(exponent1) v(exponent2) v(mantissa0) v(mantissa1)
+ v(mantissa2) v(mantissa3) v(valid) v(xdut.cap00) v(xdut.cap01) v(xdut.cap02) v(xdut.cap03)
* reltol 2e-3 leaves every code of the sequence at the three corners as reltol 1e-3
* reads it, both with a 2 ns step ceiling (design notes, CI run time, second round)
option reltol=2e-3 klu
tran 0.2n 2.65u 0 2n
wrdata channel_waves.txt v(capid0) v(capid1) v(exponent0) v(exponent1) v(exponent2) v(mantissa0)
+ v(mantissa1) v(mantissa2) v(mantissa3) v(valid) v(xdut.cap00) v(xdut.cap01) v(xdut.cap02)
+ v(xdut.cap03) i(vdd)
.endc
.end
