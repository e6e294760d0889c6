flash dnl by threshold search, untrimmed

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

* the trim dac's window-top copy, which precharges the sensing nodes, with its tail
* biased from a plain current like the trim dac's sinks; the copy's subcircuit comes
* from the trim dac's file, and the rest of the trim dac is left out
.include $ROOT/blocks/trim_dac.sp
xcopy vtop vpre vpre copy_bias vdd vss trim_window_copy
icopy vdd copy_bias 10u
xcopy_bias copy_bias copy_bias vss vss sky130_fd_pr__nfet_01v8 w=119.61 l=2 ad=34.69 as=34.69 pd=239.8 ps=239.8

xflash cap00 cap01 cap02 cap03 cap10 cap11 cap12 cap13 cap20 cap21 cap22 cap23
+ cap30 cap31 cap32 cap33 cap40 cap41 cap42 cap43 dig0 dig1 dig2 dig3 sel0 sel1 sel2 sel3 sel4 clk
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vtop vr0 vr1 vr2 vr3 vr4 ib_flash vdd vss vpre flash

* starting guesses for the operating point, in the precharge with the latches
* evaluating and every preamp pulled to its tap side;
* without them a test spends 400 to 700 iterations in gmin stepping, more than its
* transient
.nodeset v(xflash.fire)={vdd} v(xflash.precharge_n)=0 v(xflash.sense)=0 v(xflash.sense_n)={vdd} v(xflash.xtiming.ck)=0 v(xflash.xtiming.clk_n)={vdd}
.nodeset v(xflash.xtiming.dl1)={vdd} v(xflash.xtiming.dl2)=0 v(xflash.xtiming.dl3)={vdd} v(xflash.xtiming.dl4)=0 v(xflash.xtiming.dl5)={vdd} v(xflash.xtiming.dl6)=0
.nodeset v(xflash.xtiming.dl7)={vdd} v(xflash.xtiming.dl8)=0 v(xflash.xtiming.fi1)={vdd} v(xflash.xtiming.fi2)=0 v(xflash.xtiming.pre)={vdd}
.nodeset v(xflash.xc0.pp)={vdd} v(xflash.xc0.pn)={vdd-0.8} v(xflash.xc0.xpre.dn)={vdd-0.86} v(xflash.xc0.xpre.dp)={vdd-0.75} v(xflash.xc0.xpre.tail)={vdd*79/96-0.8}
.nodeset v(xflash.xc1.pp)={vdd} v(xflash.xc1.pn)={vdd-0.8} v(xflash.xc1.xpre.dn)={vdd-0.86} v(xflash.xc1.xpre.dp)={vdd-0.75} v(xflash.xc1.xpre.tail)={vdd*78/96-0.8}
.nodeset v(xflash.xc2.pp)={vdd} v(xflash.xc2.pn)={vdd-0.8} v(xflash.xc2.xpre.dn)={vdd-0.86} v(xflash.xc2.xpre.dp)={vdd-0.75} v(xflash.xc2.xpre.tail)={vdd*77/96-0.8}
.nodeset v(xflash.xc3.pp)={vdd} v(xflash.xc3.pn)={vdd-0.8} v(xflash.xc3.xpre.dn)={vdd-0.86} v(xflash.xc3.xpre.dp)={vdd-0.75} v(xflash.xc3.xpre.tail)={vdd*76/96-0.8}
.nodeset v(xflash.xc4.pp)={vdd} v(xflash.xc4.pn)={vdd-0.8} v(xflash.xc4.xpre.dn)={vdd-0.86} v(xflash.xc4.xpre.dp)={vdd-0.75} v(xflash.xc4.xpre.tail)={vdd*75/96-0.8}
.nodeset v(xflash.xc5.pp)={vdd} v(xflash.xc5.pn)={vdd-0.8} v(xflash.xc5.xpre.dn)={vdd-0.86} v(xflash.xc5.xpre.dp)={vdd-0.75} v(xflash.xc5.xpre.tail)={vdd*74/96-0.8}
.nodeset v(xflash.xc6.pp)={vdd} v(xflash.xc6.pn)={vdd-0.8} v(xflash.xc6.xpre.dn)={vdd-0.86} v(xflash.xc6.xpre.dp)={vdd-0.75} v(xflash.xc6.xpre.tail)={vdd*73/96-0.8}
.nodeset v(xflash.xc7.pp)={vdd} v(xflash.xc7.pn)={vdd-0.8} v(xflash.xc7.xpre.dn)={vdd-0.86} v(xflash.xc7.xpre.dp)={vdd-0.75} v(xflash.xc7.xpre.tail)={vdd*72/96-0.8}
.nodeset v(xflash.xc8.pp)={vdd} v(xflash.xc8.pn)={vdd-0.8} v(xflash.xc8.xpre.dn)={vdd-0.86} v(xflash.xc8.xpre.dp)={vdd-0.75} v(xflash.xc8.xpre.tail)={vdd*71/96-0.8}
.nodeset v(xflash.xc9.pp)={vdd} v(xflash.xc9.pn)={vdd-0.8} v(xflash.xc9.xpre.dn)={vdd-0.86} v(xflash.xc9.xpre.dp)={vdd-0.75} v(xflash.xc9.xpre.tail)={vdd*70/96-0.8}
.nodeset v(xflash.xc10.pp)={vdd} v(xflash.xc10.pn)={vdd-0.8} v(xflash.xc10.xpre.dn)={vdd-0.86} v(xflash.xc10.xpre.dp)={vdd-0.75} v(xflash.xc10.xpre.tail)={vdd*69/96-0.8}
.nodeset v(xflash.xc11.pp)={vdd} v(xflash.xc11.pn)={vdd-0.8} v(xflash.xc11.xpre.dn)={vdd-0.86} v(xflash.xc11.xpre.dp)={vdd-0.75} v(xflash.xc11.xpre.tail)={vdd*68/96-0.8}
.nodeset v(xflash.xc12.pp)={vdd} v(xflash.xc12.pn)={vdd-0.8} v(xflash.xc12.xpre.dn)={vdd-0.86} v(xflash.xc12.xpre.dp)={vdd-0.75} v(xflash.xc12.xpre.tail)={vdd*67/96-0.8}
.nodeset v(xflash.xc13.pp)={vdd} v(xflash.xc13.pn)={vdd-0.8} v(xflash.xc13.xpre.dn)={vdd-0.86} v(xflash.xc13.xpre.dp)={vdd-0.75} v(xflash.xc13.xpre.tail)={vdd*66/96-0.8}
.nodeset v(xflash.xc14.pp)={vdd} v(xflash.xc14.pn)={vdd-0.8} v(xflash.xc14.xpre.dn)={vdd-0.86} v(xflash.xc14.xpre.dp)={vdd-0.75} v(xflash.xc14.xpre.tail)={vdd*65/96-0.8}
.nodeset v(vpre)={vdd*2/3}

* logic inputs and the taps' other users: the trim dac's reference input on the
* window top, the range comparators on the range taps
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
* KLU, with reltol 3e-4 and trtol 15 in place of 1e-4 and 7, moves the level against
* each tap at the decision by under 0.03 mV (0.002 LSB) and halves the iterations;
* trtol 30 then moves the nominal thresholds at tt by 0.03 to 0.21 mV, each code's
* width by at most 0.002 LSB, and takes a fifth fewer CPU seconds
option klu reltol=3e-4 trtol=30
save vdd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ xflash.xc0.pp xflash.xc0.pn xflash.xc1.pp xflash.xc1.pn xflash.xc2.pp xflash.xc2.pn xflash.xc3.pp xflash.xc3.pn
+ xflash.xc4.pp xflash.xc4.pn xflash.xc5.pp xflash.xc5.pn xflash.xc6.pp xflash.xc6.pn xflash.xc7.pp xflash.xc7.pn
+ xflash.xc8.pp xflash.xc8.pn xflash.xc9.pp xflash.xc9.pn xflash.xc10.pp xflash.xc10.pn xflash.xc11.pp xflash.xc11.pn
+ xflash.xc12.pp xflash.xc12.pn xflash.xc13.pp xflash.xc13.pn xflash.xc14.pp xflash.xc14.pn
* search state, drops in volts; a lower bound of -1 or an upper bound of 9 is not known yet
let drop = 0.31
let lsb = 0
let width = 0
let saturation = 0
let slope = 0
let bias = 0
let biased = 0
let tests = 0
let code_tests = 0
let step = 0
let first_drop = 0
let first_linear = 0
let k = 0
let thresholds = vector(15)
let lower = vector(15)*0 - 1
let upper = vector(15)*0 + 9
let lower_linear = vector(15)
let upper_linear = vector(15)
let linear = vector(15)
let decided = vector(15)

while k lt 15
  alter vdrop dc = drop
  tran 1n 55n 0 5n
  set run = $curplot

  * every comparator's preamp output as the clock falls and its decision at the end
  meas tran supply find v(vdd) at=51.9n
  let j = 0
  while j lt 15
    set index = "$&j"
    meas tran pp{$index} find v(xflash.xc{$index}.pp) at=51.9n
    meas tran pn{$index} find v(xflash.xc{$index}.pn) at=51.9n
    meas tran decision{$index} find v(therm{$index}) at=54.9n
    let j = j + 1
  end
  setplot const
  if tests = 0
    let lsb = {$run}.supply/96
    let width = 0.04*lsb
    let saturation = 1.05*abs({$run}.pp14 - {$run}.pn14)
  end

  * each decision bounds its own threshold, whichever code the test was aimed at;
  * a weak-inversion pair follows tanh, so atanh of the preamp output is linear in the drop
  let j = 0
  while j lt 15
    set index = "$&j"
    let decided[j] = {$run}.decision{$index} gt {$run}.supply/2
    let ratio = ({$run}.pp{$index} - {$run}.pn{$index})/saturation
    if ratio gt 0.98
      let ratio = 0.98
    end
    if ratio lt -0.98
      let ratio = -0.98
    end
    let linear[j] = 0.5*ln((1 + ratio)/(1 - ratio))
    let dj = decided[j]
    let lj = lower[j]
    let uj = upper[j]
    if dj
      if drop lt uj
        let upper[j] = drop
        let upper_linear[j] = linear[j]
      end
    else
      if drop gt lj
        let lower[j] = drop
        let lower_linear[j] = linear[j]
      end
    end
    let j = j + 1
  end
  destroy $run
  let tests = tests + 1
  let dk = decided[k]
  let linear_k = linear[k]
  echo "dnl: test $&tests code $&k drop $&drop decided $&dk linear $&linear_k"

  * the first two tests give the slope of the linearized preamp output
  let searching = 1
  if tests = 1
    let first_drop = drop
    let first_linear = linear[0]
    let drop = drop + 0.3*lsb*(1 - 2*dk)
    let searching = 0
  end
  if tests = 2
    let slope = (linear[0] - first_linear)/(drop - first_drop)
    if slope le 0
      echo "dnl: preamp slope has the wrong sign"
      quit 1
    end
    let drop = drop - linear[0]/slope
    let code_tests = 1
    let searching = 0
  end

  if searching
    * close every code that the tests so far bracket within the width
    let closing = 1
    while closing
      let closing = 0
      if k lt 15
        let lk = lower[k]
        let uk = upper[k]
        if (lk ge 0) & (uk lt 9)
          if uk - lk lt 1.001*width
            let thresholds[k] = (lk + uk)/2
            let bias = (biased*bias + (lower_linear[k] + upper_linear[k])/2)/(biased + 1)
            let biased = biased + 1
            let k = k + 1
            let code_tests = 0
            let closing = 1
          end
        end
      end
    end

    if k lt 15
      if code_tests = 0
        * a new code starts at the estimate from this test, less the mean bias of the
        * latches at the thresholds found so far
        let drop = drop - (linear[k] - bias)/slope
      else
        * then steps of one width, doubled from the third while the decision holds,
        * halve a bracket; under mismatch most latches sit one to two widths from the
        * estimate, and the second single step closes them one test sooner
        if code_tests lt 3
          let step = width
        else
          let step = 2*step
        end
        let dk = decided[k]
        let drop = drop + (1 - 2*dk)*step
      end
      let code_tests = code_tests + 1
    end
  end

  * keep the next test inside what is known of the code's threshold
  if k lt 15
    let lk = lower[k]
    let uk = upper[k]
    let inside_lower = 1
    let inside_upper = 1
    if lk ge 0
      let inside_lower = drop gt lk
    end
    if uk lt 9
      let inside_upper = drop lt uk
    end
    if (inside_lower = 0) | (inside_upper = 0)
      if (lk ge 0) & (uk lt 9)
        let drop = (lk + uk)/2
      else
        if lk ge 0
          let drop = lk + width
        else
          let drop = uk - width
        end
      end
    end
  end
  if tests gt 120
    echo "dnl: search did not converge"
    quit 1
  end
end

let threshold_lsb = thresholds/lsb
print tests lsb
print threshold_lsb
setplot new
let threshold_drop = const.thresholds
let supply = vector(15)*0 + const.lsb*96
let lower_drop = const.lower
let upper_drop = const.upper
wrdata thresholds.txt threshold_drop supply lower_drop upper_drop
rusage time totiter traniter
.endc
.end
