lipsplitcolumn channel from a supply ramp, with the logic in d_cosim

.include $ROOT/blocks/channel.sp
.model channel_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_cosim"]

* supply ramp of 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* the clock follows the supply, so that no input is driven above the rail during the ramp
vtick tick 0 pulse(0 1 -0.5n 1n 1n 49n 100n)
bclock clock 0 v=v(vdd)*v(tick)
rclock clock clk 50
* rst_n is held for the datasheet's minimum of 3 us after the ramp
vreset reset 0 pwl(0 0 4u 0 4.001u {vdd})
rreset reset rst_n 1k

* trim at 16, nominal
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* idle detector line
isignal line 0 0
cline line 0 10p
rline line in 50

xdut in clk rst_n trim0 trim1 trim2 trim3 trim4 capid0 capid1 exponent0 exponent1 exponent2
+ mantissa0 mantissa1 mantissa2 mantissa3 valid vdd 0 channel

.control
set num_threads=1
save v(vdd) v(valid) v(capid0) v(capid1) v(xdut.cap00) v(xdut.vtop)
option reltol=1e-3 klu
tran 0.2n 8.8u 0 1n

* first valid result, counted from the end of the ramp
meas tran valid_rise when v(valid)={vdd/2} rise=1
let valid_after_ramp_us = (valid_rise - 1e-6) * 1e6
echo "valid_after_ramp_us = $&valid_after_ramp_us"

* range 0 pedestal of capacitor 0, held in its compare period, at the first valid
* result and 1.6 us later
meas tran held_first find v(xdut.cap00) at=7.0445u
meas tran held_late find v(xdut.cap00) at=8.6445u
meas tran supply find v(vdd) at=8.6445u
let drift_lsb = (held_first - held_late) / (supply / 6 / 16)
echo "pedestal_drift_lsb = $&drift_lsb"
.endc
.end
