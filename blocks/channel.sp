.subckt channel in clk rst_n trim0 trim1 trim2 trim3 trim4 capid0 capid1 exponent0 exponent1 exponent2
+ mantissa0 mantissa1 mantissa2 mantissa3 valid vdd vss

* clock buffer
xclk1 clk clkn vdd vss channel_inverter wn=1 wp=2
xclk2 clkn clkb vdd vss channel_inverter wn=2 wp=4

* analog blocks
xcore in out0 out1 out2 out3 out4 ib_core vdd vss core
xbank out0 out1 out2 out3 out4 cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ int0 int1 int2 int3 rst0 rst1 rst2 rst3 ib_bank vdd vss integrator_bank
xrange cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ cmp0 cmp1 cmp2 cmp3 clkb vr0 vr1 vr2 vr3 vr4 ib_range above0 above1 above2 above3 above4 vdd vss
+ range_comparators
xflash cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ dig0 dig1 dig2 dig3 sel0 sel1 sel2 sel3 sel4 clkb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vtop vr0 vr1 vr2 vr3 vr4 ib_flash vdd vss vpre flash
xbias clkb trim0 trim1 trim2 trim3 trim4 vtop in ib_core ib_bank ib_range ib_flash vdd vss vpre trim_dac

* route loads
cwo0 out0 vss 3f
cwo1 out1 vss 3f
cwo2 out2 vss 3f
cwo3 out3 vss 3f
cwo4 out4 vss 3f
cwc00 cap00 vss 4f
cwc01 cap01 vss 4f
cwc02 cap02 vss 4f
cwc03 cap03 vss 4f
cwc10 cap10 vss 4f
cwc11 cap11 vss 4f
cwc12 cap12 vss 4f
cwc13 cap13 vss 4f
cwc20 cap20 vss 4f
cwc21 cap21 vss 4f
cwc22 cap22 vss 4f
cwc23 cap23 vss 4f
cwc30 cap30 vss 4f
cwc31 cap31 vss 4f
cwc32 cap32 vss 4f
cwc33 cap33 vss 4f
cwc40 cap40 vss 4f
cwc41 cap41 vss 4f
cwc42 cap42 vss 4f
cwc43 cap43 vss 4f
cwint0 int0 vss 10f
cwint1 int1 vss 10f
cwint2 int2 vss 10f
cwint3 int3 vss 10f
cwrst0 rst0 vss 10f
cwrst1 rst1 vss 10f
cwrst2 rst2 vss 10f
cwrst3 rst3 vss 10f
cwcmp0 cmp0 vss 10f
cwcmp1 cmp1 vss 10f
cwcmp2 cmp2 vss 10f
cwcmp3 cmp3 vss 10f
cwdig0 dig0 vss 10f
cwdig1 dig1 vss 10f
cwdig2 dig2 vss 10f
cwdig3 dig3 vss 10f
cwsel0 sel0 vss 10f
cwsel1 sel1 vss 10f
cwsel2 sel2 vss 10f
cwsel3 sel3 vss 10f
cwsel4 sel4 vss 10f

* logic through d_cosim; its vectors are listed msb first
aclk [clkb rst_n] [clk_d rst_n_d] channel_to_logic
aabove [above0 above1 above2 above3 above4] [above_d0 above_d1 above_d2 above_d3 above_d4] channel_to_logic
atherm [therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14]
+ [therm_d0 therm_d1 therm_d2 therm_d3 therm_d4 therm_d5 therm_d6 therm_d7 therm_d8 therm_d9 therm_d10 therm_d11 therm_d12 therm_d13 therm_d14] channel_to_logic
alogic [therm_d14 therm_d13 therm_d12 therm_d11 therm_d10 therm_d9 therm_d8 therm_d7 therm_d6 therm_d5 therm_d4 therm_d3 therm_d2 therm_d1 therm_d0 above_d4 above_d3 above_d2 above_d1 above_d0 rst_n_d clk_d]
+ [valid_d mantissa3_d mantissa2_d mantissa1_d mantissa0_d exponent2_d exponent1_d exponent0_d capid1_d capid0_d sel4_d sel3_d sel2_d sel1_d sel0_d dig3_d dig2_d dig1_d dig0_d cmp3_d cmp2_d cmp1_d cmp0_d rst3_d rst2_d rst1_d rst0_d int3_d int2_d int1_d int0_d]
+ channel_logic_cosim
aout [valid_d mantissa3_d mantissa2_d mantissa1_d mantissa0_d exponent2_d exponent1_d exponent0_d capid1_d capid0_d sel4_d sel3_d sel2_d sel1_d sel0_d dig3_d dig2_d dig1_d dig0_d cmp3_d cmp2_d cmp1_d cmp0_d rst3_d rst2_d rst1_d rst0_d int3_d int2_d int1_d int0_d]
+ [valid mantissa3 mantissa2 mantissa1 mantissa0 exponent2 exponent1 exponent0 capid1 capid0 sel4 sel3 sel2 sel1 sel0 dig3 dig2 dig1 dig0 cmp3 cmp2 cmp1 cmp0 rst3 rst2 rst1 rst0 int3 int2 int1 int0] channel_from_logic
.model channel_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model channel_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends

.subckt channel_inverter a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
