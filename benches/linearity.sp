five-point linearity of every range, and charge taken by short pulses at the top of each window

.param vdd=1.8
.include $ROOT/benches/front_end.inc

* pulse charges
* the control block sets them from the probe run below, so that they sit inside each
* range's window at the corner
.param charge00=0 charge01=0 charge02=0 charge03=0 charge04=0
+ charge10=0 charge11=0 charge12=0 charge13=0 charge14=0
+ charge20=0 charge21=0 charge22=0 charge23=0 charge24=0
+ charge30=0 charge31=0 charge32=0 charge33=0 charge34=0
+ charge40=0 charge41=0 charge42=0 charge43=0 charge44=0

* detector line
* After the warm start below, the record starts 0.8 us into the run, on CapID 0, with
* slice 0. Each range takes ten slices from slice 2 on: its five charges as 50 ns
* pulses, then its top charge at 50, 10, 50, 20 and 50 ns. The pulse before a slice sets
* how much charge spills into it, so the 50 ns pulse that the short ones are held
* against and both short pulses follow a 50 ns pulse of the same charge, and every
* range starts after a 50 ns pulse. Range 4 has no range after it and ends on its
* 20 ns pulse.
iin line vss pwl(0 0
+ 1002.5n 0 1003.5n {charge00/50n} 1052.5n {charge00/50n} 1053.5n 0
+ 1102.5n 0 1103.5n {charge01/50n} 1152.5n {charge01/50n} 1153.5n 0
+ 1202.5n 0 1203.5n {charge02/50n} 1252.5n {charge02/50n} 1253.5n 0
+ 1302.5n 0 1303.5n {charge03/50n} 1352.5n {charge03/50n} 1353.5n 0
+ 1402.5n 0 1403.5n {charge04/50n} 1452.5n {charge04/50n} 1453.5n 0
+ 1502.5n 0 1503.5n {charge04/50n} 1552.5n {charge04/50n} 1553.5n 0
+ 1602.5n 0 1603.5n {charge04/10n} 1612.5n {charge04/10n} 1613.5n 0
+ 1702.5n 0 1703.5n {charge04/50n} 1752.5n {charge04/50n} 1753.5n 0
+ 1802.5n 0 1803.5n {charge04/20n} 1822.5n {charge04/20n} 1823.5n 0
+ 1902.5n 0 1903.5n {charge04/50n} 1952.5n {charge04/50n} 1953.5n 0
+ 2002.5n 0 2003.5n {charge10/50n} 2052.5n {charge10/50n} 2053.5n 0
+ 2102.5n 0 2103.5n {charge11/50n} 2152.5n {charge11/50n} 2153.5n 0
+ 2202.5n 0 2203.5n {charge12/50n} 2252.5n {charge12/50n} 2253.5n 0
+ 2302.5n 0 2303.5n {charge13/50n} 2352.5n {charge13/50n} 2353.5n 0
+ 2402.5n 0 2403.5n {charge14/50n} 2452.5n {charge14/50n} 2453.5n 0
+ 2502.5n 0 2503.5n {charge14/50n} 2552.5n {charge14/50n} 2553.5n 0
+ 2602.5n 0 2603.5n {charge14/10n} 2612.5n {charge14/10n} 2613.5n 0
+ 2702.5n 0 2703.5n {charge14/50n} 2752.5n {charge14/50n} 2753.5n 0
+ 2802.5n 0 2803.5n {charge14/20n} 2822.5n {charge14/20n} 2823.5n 0
+ 2902.5n 0 2903.5n {charge14/50n} 2952.5n {charge14/50n} 2953.5n 0
+ 3002.5n 0 3003.5n {charge20/50n} 3052.5n {charge20/50n} 3053.5n 0
+ 3102.5n 0 3103.5n {charge21/50n} 3152.5n {charge21/50n} 3153.5n 0
+ 3202.5n 0 3203.5n {charge22/50n} 3252.5n {charge22/50n} 3253.5n 0
+ 3302.5n 0 3303.5n {charge23/50n} 3352.5n {charge23/50n} 3353.5n 0
+ 3402.5n 0 3403.5n {charge24/50n} 3452.5n {charge24/50n} 3453.5n 0
+ 3502.5n 0 3503.5n {charge24/50n} 3552.5n {charge24/50n} 3553.5n 0
+ 3602.5n 0 3603.5n {charge24/10n} 3612.5n {charge24/10n} 3613.5n 0
+ 3702.5n 0 3703.5n {charge24/50n} 3752.5n {charge24/50n} 3753.5n 0
+ 3802.5n 0 3803.5n {charge24/20n} 3822.5n {charge24/20n} 3823.5n 0
+ 3902.5n 0 3903.5n {charge24/50n} 3952.5n {charge24/50n} 3953.5n 0
+ 4002.5n 0 4003.5n {charge30/50n} 4052.5n {charge30/50n} 4053.5n 0
+ 4102.5n 0 4103.5n {charge31/50n} 4152.5n {charge31/50n} 4153.5n 0
+ 4202.5n 0 4203.5n {charge32/50n} 4252.5n {charge32/50n} 4253.5n 0
+ 4302.5n 0 4303.5n {charge33/50n} 4352.5n {charge33/50n} 4353.5n 0
+ 4402.5n 0 4403.5n {charge34/50n} 4452.5n {charge34/50n} 4453.5n 0
+ 4502.5n 0 4503.5n {charge34/50n} 4552.5n {charge34/50n} 4553.5n 0
+ 4602.5n 0 4603.5n {charge34/10n} 4612.5n {charge34/10n} 4613.5n 0
+ 4702.5n 0 4703.5n {charge34/50n} 4752.5n {charge34/50n} 4753.5n 0
+ 4802.5n 0 4803.5n {charge34/20n} 4822.5n {charge34/20n} 4823.5n 0
+ 4902.5n 0 4903.5n {charge34/50n} 4952.5n {charge34/50n} 4953.5n 0
+ 5002.5n 0 5003.5n {charge40/50n} 5052.5n {charge40/50n} 5053.5n 0
+ 5102.5n 0 5103.5n {charge41/50n} 5152.5n {charge41/50n} 5153.5n 0
+ 5202.5n 0 5203.5n {charge42/50n} 5252.5n {charge42/50n} 5253.5n 0
+ 5302.5n 0 5303.5n {charge43/50n} 5352.5n {charge43/50n} 5353.5n 0
+ 5402.5n 0 5403.5n {charge44/50n} 5452.5n {charge44/50n} 5453.5n 0
+ 5502.5n 0 5503.5n {charge44/50n} 5552.5n {charge44/50n} 5553.5n 0
+ 5602.5n 0 5603.5n {charge44/10n} 5612.5n {charge44/10n} 5613.5n 0
+ 5702.5n 0 5703.5n {charge44/50n} 5752.5n {charge44/50n} 5753.5n 0
+ 5802.5n 0 5803.5n {charge44/20n} 5822.5n {charge44/20n} 5823.5n 0)
cline line vss 10p
rline line in 50

.control
set num_threads=1
option klu
save v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43) v(xbias.held) v(xbias.xloop.amp) v(xbias.xloop.gate) v(xbias.diode)

* warm start
* two short runs measure the reference at this corner, and each restarts the next from
* it. the mirror filter starts at the diode's mean, because on its own it settles in
* about 1 us at ss_cold. only the settled reference and the probe's held drops are taken
* from these runs, so they take a loose reltol, which moves a held drop by about 1 mV.
* reset puts the line's pulses back and the header's options too, so klu is set again,
* with reltol 1e-3 and trtol 30 for the record: the error ratio moves by at most 0.005
* against the header's 1e-4 and trtol 7.
foreach length 1.2u 1.1u
  if $length lt 1.15u
    * probe: slice 2 empty, then 0.25 to 8 pC doubling in slices 3 to 8. slice 1 is
    * skipped, because at ss_cold it holds 20 mV more pedestal than the slices after
    * it. the pulses move the reference that this run reads by about 1e-5 of its value.
    alter @iin[pwl] = [ 0 0 302.5n 0 303.5n 5u 352.5n 5u 353.5n 0 402.5n 0 403.5n 10u 452.5n 10u 453.5n 0 502.5n 0 503.5n 20u 552.5n 20u 553.5n 0 602.5n 0 603.5n 40u 652.5n 40u 653.5n 0 702.5n 0 703.5n 80u 752.5n 80u 753.5n 0 802.5n 0 803.5n 160u 852.5n 160u 853.5n 0 ]
  else
    alter @iin[pwl] = [ 0 0 1u 0 ]
  end
  option reltol=5e-2
  tran 0.1n $length 0 10n
  let last = length(time) - 1
  let window = $length - 0.4u
  let first = mean(time lt window) * length(time)
  let area = integ(v(xbias.diode))
  let diode = (area[last] - area[first]) / (time[last] - time[first])
  let held = v(xbias.held)[last]
  let amp = v(xbias.xloop.amp)[last]
  let gate = v(xbias.xloop.gate)[last]
  alterparam reference_held = $&held
  alterparam reference_amp = $&amp
  alterparam reference_gate = $&gate
  alterparam reference_diode = $&diode
  alterparam reference_mirror = $&diode

  if $length lt 1.15u
    * probe reads, two a range
    * range 0 is read on the empty slice and 0.25 pC, range r on the probe pulses of
    * 0.25 pC times 2^r and twice that, which span the lower half of its window
    let at = mean(time lt 449n) * length(time)
    let low0 = v(cap02)[at]
    let at = mean(time lt 549n) * length(time)
    let high0 = v(cap03)[at]
    let at = mean(time lt 649n) * length(time)
    let low1 = v(cap10)[at]
    let at = mean(time lt 749n) * length(time)
    let high1 = v(cap11)[at]
    let low2 = v(cap21)[at]
    let at = mean(time lt 849n) * length(time)
    let high2 = v(cap22)[at]
    let low3 = v(cap32)[at]
    let at = mean(time lt 949n) * length(time)
    let high3 = v(cap33)[at]
    let low4 = v(cap43)[at]
    let at = mean(time lt 1049n) * length(time)
    let high4 = v(cap40)[at]
    let supply = v(vdd)[at]

    * charges in each window
    * each range is taken as the straight line through its two reads, and its five charges
    * go from a tenth to nine tenths of its window (held drop vdd/6 to vdd/3), where
    * the window top plus 50 mV stays clear. range 4 ends at the specified 9 pC instead,
    * which its window holds at every corner, so that a range 4 short of full scale shows.
    echo "range charge0 charge1 charge2 charge3 charge4" > linearity_charges.txt
    foreach r 0 1 2 3 4
      let charge_low = 0.25p * 2^$r * ($r gt 0)
      let charge_high = 0.25p * 2^$r * (1 + ($r gt 0))
      let drop_low = supply - low$r
      let slope = (low$r - high$r) / (charge_high - charge_low)
      let bottom = charge_low + (supply * 1.1 / 6 - drop_low) / slope
      let top = charge_low + (supply * 1.9 / 6 - drop_low) / slope
      if $r eq 4
        let top = 9p
      end
      if bottom lt 20f
        let bottom = 20f
      end
      let step = (top - bottom) / 4
      let charge0 = bottom
      let charge1 = bottom + step
      let charge2 = bottom + 2 * step
      let charge3 = bottom + 3 * step
      let charge4 = top
      alterparam charge{$r}0 = $&charge0
      alterparam charge{$r}1 = $&charge1
      alterparam charge{$r}2 = $&charge2
      alterparam charge{$r}3 = $&charge3
      alterparam charge{$r}4 = $&charge4
      echo "$r $&charge0 $&charge1 $&charge2 $&charge3 $&charge4" >> linearity_charges.txt
    end
  end

  reset
  option klu reltol=1e-3 trtol=30
end

* record
tran 0.1n 6060n 0 2n
linearize v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
let time = time - 800n
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(vdd) v(cap00) v(cap01) v(cap02) v(cap03) v(cap10) v(cap11) v(cap12) v(cap13) v(cap20) v(cap21) v(cap22) v(cap23) v(cap30) v(cap31) v(cap32) v(cap33) v(cap40) v(cap41) v(cap42) v(cap43)
.endc

.end
