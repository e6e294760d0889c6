startup of the bias reference, the window-top copy and the int rail on fast and slow supply ramps

.param tramp=1u

* supply and clock
* the clock follows the supply, so that no input is driven above the rail during the ramp.
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vclock tick 0 pulse(0 1 0 1n 1n 49n 100n)
bclock clock_source 0 v=v(vdd)*v(tick)
rclock clock_source clk 100
cclock clk 0 5f

* trim 16
rtrim4 vdd trim4 1k
rtrim0 trim0 0 1k

* window-top tap of a 30 uA ladder
xladder_top vdd vtop 0 sky130_fd_pr__res_high_po w=1.41 l=88
xladder_bottom vtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=176

* loads like the diodes of the blocks fed
* a pfet diode with the 10 pF line stands in for the splitter sources at in.
xload_in load_in load_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense_in load_in in 0
cline_in load_in 0 10p
xload_core load_core load_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_core load_core ib_core 0
* the integrator bank, idle, with its int rail regulator on the bias input
xload_bank vdd vdd vdd vdd vdd cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23 cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43
+ 0 0 0 0 0 0 0 0 load_bank vdd 0 integrator_bank
vsense_bank load_bank ib_bank 0
xload_range load_range load_range vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_range load_range ib_range 0
xload_flash load_flash load_flash vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_flash load_flash ib_flash 0

* the flash's load on the window-top copy: five range taps, each a unit to the range
* comparator input, and the six mux nodes that it precharges
xload_vr0 vpre load_vr0 0 sky130_fd_pr__res_high_po w=2.85 l=4.2
xload_vr1 vpre load_vr1 0 sky130_fd_pr__res_high_po w=2.85 l=4.2
xload_vr2 vpre load_vr2 0 sky130_fd_pr__res_high_po w=2.85 l=4.2
xload_vr3 vpre load_vr3 0 sky130_fd_pr__res_high_po w=2.85 l=4.2
xload_vr4 vpre load_vr4 0 sky130_fd_pr__res_high_po w=2.85 l=4.2
cload_vr0 load_vr0 0 60f
cload_vr1 load_vr1 0 60f
cload_vr2 load_vr2 0 60f
cload_vr3 load_vr3 0 60f
cload_vr4 load_vr4 0 60f
cload_mux vpre 0 100f

xbias clk trim0 trim0 trim0 trim0 trim4 vtop in ib_core ib_bank ib_range ib_flash vdd 0 vpre trim_dac

.control
set num_threads=1
* trtol 30 in place of 7 moves each settling time by under 0.01 us
option klu reltol=1e-3 trtol=30
save i(vsense_in) i(vsense_core) i(vsense_bank) i(vsense_range) i(vsense_flash) v(vpre) v(xload_bank.rail)
set worst = 0

foreach ramp 1 100
  if $ramp = 100
    alterparam tramp=100u
    reset
    option klu reltol=1e-3 trtol=30
    tran 200n 105u
  else
    tran 10n 12u
  end
  let ramp_end = $ramp * 1e-6
  let tstop = time[length(time) - 1]
  let tfinal = tstop - 1e-6
  let last_miss = 0
  let settled = time ge tfinal

  * last time that any bias, the window-top copy or the int rail is more than 2 % from its final value
  foreach branch i(vsense_in) i(vsense_core) i(vsense_bank) i(vsense_range) i(vsense_flash) v(vpre) v(xload_bank.rail)
    let final = mean($branch * settled) / mean(settled)
    let error = abs($branch / final - 1)
    let late = (error gt 0.02) * time
    let latest = vecmax(late)
    if latest > last_miss
      let last_miss = latest
    end
  end

  let settle = (last_miss - ramp_end) * 1e6
  if settle > $worst
    set worst = "$&settle"
  end
end

echo "settle_us = $worst"
.endc

.end
