flash dnl by threshold bisection, untrimmed

vsupply vdd 0 {vdd}
vground vss 0 0

* clock, rising at 1.5 ns and falling at 51.5 ns
vclock clock_source 0 pulse(0 {vdd} 1n 1n 1n 49n 100n)
rclock clock_source clk 100

* capid 0 of range 0 is digitized
vhigh logic_high 0 {vdd}
rdig0 logic_high dig0 1k
rsel0 logic_high sel0 1k
rdig1 dig1 0 1k
rdig2 dig2 0 1k
rdig3 dig3 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k

* held drop on cap00, loaded through a pfet that opens before the clock rises
vdrop vdd drop_source 0.31
vload load_source 0 pulse(0 {vdd} 0.3n 0.5n 0.5n 1u 2u)
rload load_source load_n 100
xload drop_source load_n cap00 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap00 cap00 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28

* other capacitors held near vdd
vhold vdd hold_source 0.15
xhold01 hold_source load_n cap01 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap01 cap01 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold02 hold_source load_n cap02 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap02 cap02 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold03 hold_source load_n cap03 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap03 cap03 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold10 hold_source load_n cap10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap10 cap10 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold11 hold_source load_n cap11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap11 cap11 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold12 hold_source load_n cap12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap12 cap12 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold13 hold_source load_n cap13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap13 cap13 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold20 hold_source load_n cap20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap20 cap20 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold21 hold_source load_n cap21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap21 cap21 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold22 hold_source load_n cap22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap22 cap22 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold23 hold_source load_n cap23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap23 cap23 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold30 hold_source load_n cap30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap30 cap30 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold31 hold_source load_n cap31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap31 cap31 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold32 hold_source load_n cap32 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap32 cap32 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold33 hold_source load_n cap33 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap33 cap33 vdd sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28
xhold40 hold_source load_n cap40 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap40 cap40 vdd sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
xhold41 hold_source load_n cap41 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap41 cap41 vdd sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
xhold42 hold_source load_n cap42 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap42 cap42 vdd sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1
xhold43 hold_source load_n cap43 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap43 cap43 vdd sky130_fd_pr__cap_mim_m3_1 w=23.1 l=23.1

* bias sink until the trim dac takes over
iflash ib_flash vss 10u

xflash cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23
+ cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43 dig0 dig1 dig2 dig3 sel0 sel1 sel2 sel3 sel4 clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vtop vr0 vr1 vr2 vr3 vr4 ib_flash vdd vss flash

* logic inputs and the taps' other users
ct0 therm0 0 5f
ct1 therm1 0 5f
ct2 therm2 0 5f
ct3 therm3 0 5f
ct4 therm4 0 5f
ct5 therm5 0 5f
ct6 therm6 0 5f
ct7 therm7 0 5f
ct8 therm8 0 5f
ct9 therm9 0 5f
ct10 therm10 0 5f
ct11 therm11 0 5f
ct12 therm12 0 5f
ct13 therm13 0 5f
ct14 therm14 0 5f
ctop vtop 0 50f
cr0 vr0 0 40f
cr1 vr1 0 40f
cr2 vr2 0 40f
cr3 vr3 0 40f
cr4 vr4 0 40f

.control
set num_threads=1
save vdd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ xflash.xc0.pp xflash.xc0.pn xflash.xc1.pp xflash.xc1.pn xflash.xc2.pp xflash.xc2.pn xflash.xc3.pp xflash.xc3.pn
+ xflash.xc4.pp xflash.xc4.pn xflash.xc5.pp xflash.xc5.pn xflash.xc6.pp xflash.xc6.pn xflash.xc7.pp xflash.xc7.pn
+ xflash.xc8.pp xflash.xc8.pn xflash.xc9.pp xflash.xc9.pn xflash.xc10.pp xflash.xc10.pn xflash.xc11.pp xflash.xc11.pn
+ xflash.xc12.pp xflash.xc12.pn xflash.xc13.pp xflash.xc13.pn xflash.xc14.pp xflash.xc14.pn

* search state, drops in volts
let drop = 0.31
let lsb = 0
let width = 0
let slope = 0
let saturation = 0
let thresholds = vector(15)
let k = 0
let lower = 0
let upper = 0
let has_lower = 0
let has_upper = 0
let code_tests = 0
let expand = 1
let tests = 0
let first_drop = 0
let first_level = 0
let estimate = 0
let next_estimate = 0

while k lt 15
  set index = "$&k"
  let next = k + 1
  if next gt 14
    let next = 14
  end
  set next_index = "$&next"
  alter vdrop dc = drop
  tran 1n 55n 0 5n
  set run = $curplot

  * preamp outputs sampled as the clock falls, decision read at the end
  meas tran pp_k find v(xflash.xc{$index}.pp) at=51.9n
  meas tran pn_k find v(xflash.xc{$index}.pn) at=51.9n
  meas tran pp_next find v(xflash.xc{$next_index}.pp) at=51.9n
  meas tran pn_next find v(xflash.xc{$next_index}.pn) at=51.9n
  meas tran pp_far find v(xflash.xc14.pp) at=51.9n
  meas tran pn_far find v(xflash.xc14.pn) at=51.9n
  meas tran supply find v(vdd) at=51.9n
  meas tran decision_level find v(therm{$index}) at=54.9n
  setplot const
  let decided = {$run}.decision_level gt {$run}.supply/2
  let level_k = {$run}.pp_k - {$run}.pn_k
  let level_next = {$run}.pp_next - {$run}.pn_next
  if tests = 0
    let lsb = {$run}.supply/96
    let width = 0.04*lsb
    let saturation = 1.05*abs({$run}.pp_far - {$run}.pn_far)
  end
  destroy $run
  let tests = tests + 1

  * a weak-inversion pair follows tanh, so atanh of the preamp output is linear in the drop
  let ratio_k = level_k/saturation
  let ratio_next = level_next/saturation
  if ratio_k gt 0.98
    let ratio_k = 0.98
  end
  if ratio_k lt -0.98
    let ratio_k = -0.98
  end
  if ratio_next gt 0.98
    let ratio_next = 0.98
  end
  if ratio_next lt -0.98
    let ratio_next = -0.98
  end
  let linear_k = 0.5*ln((1 + ratio_k)/(1 - ratio_k))
  let linear_next = 0.5*ln((1 + ratio_next)/(1 - ratio_next))
  echo "dnl: test $&tests code $&k drop $&drop decided $&decided level $&level_k"

  * the first two tests give the slope
  if tests = 1
    let first_drop = drop
    let first_level = linear_k
    if decided
      let drop = drop - 0.3*lsb
    else
      let drop = drop + 0.3*lsb
    end
  end
  if tests = 2
    let slope = (linear_k - first_level)/(drop - first_drop)
  end
  if slope = 0
    if tests = 1
      if decided
        let upper = first_drop
        let has_upper = 1
      else
        let lower = first_drop
        let has_lower = 1
      end
    end
  end
  if slope gt 0
    let estimate = drop - linear_k/slope
    let next_estimate = drop - linear_next/slope
    let code_tests = code_tests + 1
    if decided
      let upper = drop
      let has_upper = 1
    else
      let lower = drop
      let has_lower = 1
    end
    let direction = 1 - 2*decided
    let done = 0
    if has_lower & has_upper
      if upper - lower lt 1.001*width
        let done = 1
      end
    end
    if done
      let thresholds[k] = (lower + upper)/2
      let k = k + 1
      let has_lower = 0
      let has_upper = 0
      let expand = 1
      let code_tests = 0
      let drop = next_estimate - 0.5*width
    else

      * the first step trusts the preamp, later steps gallop, then halve the bracket
      if code_tests = 1
        let step = estimate + direction*0.5*width - drop
        if direction*step lt width
          let step = direction*width
        end
      else
        let step = direction*expand*width
        let expand = 2*expand
      end
      let drop = drop + step
      if has_lower & has_upper
        if (drop ge upper) | (drop le lower)
          let drop = (lower + upper)/2
        end
      end
    end
  end
  if slope lt 0
    echo "dnl: preamp slope has the wrong sign"
    quit 1
  end
  if tests gt 200
    echo "dnl: search did not converge"
    quit 1
  end
end

let threshold_lsb = thresholds/lsb
print tests lsb
print threshold_lsb
setplot new
let code = vector(15) + 1
let threshold_drop = const.thresholds
let supply = vector(15)*0 + const.lsb*96
wrdata thresholds.txt threshold_drop supply
rusage time
.endc
.end
