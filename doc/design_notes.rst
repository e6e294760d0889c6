Design notes
============

Each note records a failure met during design, its cause and the fix. The
figures come from schematic simulations of the block benches and scratch decks
during design, at tt unless a corner is named, and some predate the final
sizes.

Front end
---------

Booster gain too high
   With a 25 uA booster (pfet load of L = 1 um, LVT amplifier of L = 0.5 um)
   the loop gain was 56 and the phase margin 25 to 39 degrees. Minimum-length
   devices bring the gain to about 6.

Slow input response
   A 25 uA booster with 2 pF on vg let the sixteen unit gates slew for about
   20 ns after a pulse edge, and the input rang. A 1 pC pulse put 1.11 pC in its
   slice and -0.09 pC in the next. The booster load was raised to 150 uA and the
   capacitor removed. This costs about 0.23 mW more than a 25 uA booster.

Loop gain varied with corner
   With the gain set by device output resistance alone, the booster gain ran
   from 4 at ff_hot to 8 at ss_cold, and carry from 4.3 % (slow recovery) to
   -1.2 % (ringing). Two unit-sized diodes from vg to `in` make the gain fall
   with signal in the same way at every corner, giving 0.5 to 1.0 % carry. They
   take 2 of 18 shares of the input, so every range's share is its unit count
   over 18, and the trim DAC's input sink is scaled by 18/16 to keep range 0's
   pedestal at the window floor.

Split cannot use held drops
   At 1 pC range 0 is overloaded (0.93 V above its pedestal), so the split
   bench measures the charge through each range output with probes.

Parameter name clash
   An inverter parameter named `ln` clashed with ngspice's ln() function and gave
   a formula error. It is named `lengthn`.

Reset against INT timing
   With a 4-stage INT buffer against one stage for reset, the reset device was
   off only 0.2 ns before the INT switch closed. A 6-stage INT buffer gives about
   0.3 ns.

`in` above its budget
   At ss_cold `in` sits at 0.50 V against the plan's 0.40 V, because an
   nfet_01v8_lvt at 25 uA needs about 0.49 V even at W/L of 460. The stack
   still holds at full scale (unit drain 0.185 V above `in`, out0 at 0.7 V, vg
   at 1.40 V against its 1.41 V limit).

Negative carry after a large pulse
   The slice after 9 pC read about 1 % of it low on every range. A scratch
   copy of the front-end deck at tt, with a probe on the input sink, showed
   the sink steady at 3.56 uA, the trim DAC's mirror within 0.05 mV and `in`
   and the line within 0.4 mV of rest at the next slice's start. The unit
   gate bus vg sat 31 mV low and the cascode bias 43 mV high, both returning
   over about 50 ns, and the range outputs together carried 1.1 uA of their
   3.1 uA pedestal at the slice start. At the end of the pulse `in`
   overshoots by 18 mV while vg is still high, and the booster drives vg past
   its rest level. The charge that the units take up as vg and the cascode
   bias return is drawn by the sink in place of range current. It is stated
   in the datasheet's error budget and not reduced, because any change to
   the booster means redrawing the core and rerunning the split, linearity
   and carry rows.

Charge reaches the capacitors late
   The lag from the line to the range capacitors was not measured until the
   front-end lag bench (signoff/extra/front_end.toml). Its centroid delay is
   13.7 to 23.4 ns for small pulses and 5.4 to 5.7 ns for 9 pC over the three
   corners. For the first 10 ns of a pulse the line and `in` give the
   charge, range 0's output rises by up to 24 mV and its capacitor gets
   slightly less than its pedestal current (-2 % of a 10 ns, 0.3 pC pulse's
   signal 8 ns after it starts). A first scratch deck drew the 10 ns pulse
   with an 8 ns flat top, 0.27 pC in place of 0.3 pC, which its pin charge
   showed. The bench's flat top is 9 ns between 1 ns ramps, so the pulse is
   10 ns wide at half height, as the 50 ns pulses of the other benches are.

Booster loops opened outside the gain diodes
   The stability bench broke the booster loops at the unit gate bus, so the
   loop through the two gain diodes stayed closed and the bench saw 2.4 of a
   loop gain of 14.7 at full scale (64.0 to 66.0 deg). Fix: the loops open at
   the amplifier's gate, with a point at 40 uA; 50.8 to 51.3 deg (b6d108d).

Noise bench with ideal booster bias
   Ideal sources fed ib_core and ib_bank, so the trim DAC sink's noise, copied
   30 times by the booster's load mirror, was missing (0.86 to 0.87 fC). Fix:
   the bias comes from the trim DAC's mirror; 1.14 to 1.19 fC (b6d108d).

Bias
----

Reference loop needed a huge compensation capacitor
   A plain nfet sink on the held node sees the switched capacitor's average
   185 kohm, which needed tens of pF for stability and made start-up slew
   limited. A pfet follower makes the held node low-impedance.

Non-overlap generator locked up at power-up
   The feedback was taken after an even number of inversions from the other
   switch's gate, so both NOR gates held both phases off. It is taken after
   three inversions.

MOS capacitors wired as diodes
   Drain and gate were on the same node. Drain, source and body go to vss.

Narrow trim units lost current
   With 0.5 um units, code 31 reached only 1.196 of code 16 because of the
   narrow-width threshold shift. Units of 1 um by 4 um give 1.214.

Start-up against ripple
   A 136 kohm gate filter gave 7 us start-up, and a 5 pF held capacitor gave
   2 % ripple. 10 pF with about 70 kohm settles in 5 to 6 us with under 0.3 %
   ripple.

Model check at ss
   A pfet of W = 0.42 um and L = 20 um has a negative PCLM at ss in plain
   ngspice, a fatal model check. It is drawn at L = 15 um.

Wrong bench loads
   The bias outputs were first shorted to vdd, which inflated the sinks by
   18 %. The startup bench loads each output with the receiving block's own
   diode.

Sensing
-------

Weak long pfets
   A pfet_01v8 at 10 uA needed 1.4 V of gate drive at W/L = 2, so the bias
   node fell to 0.4 V and the buffer output starved. The bias mirrors and the
   buffer load use pfet_01v8_lvt.

Latches fired on the wrong edge
   An even number of inverters made the fire signal follow the clock. A chain
   of three fires them at the falling edge.

Buffer input loaded the mux
   Body effect left about 20 % of the input gate capacitance unbootstrapped,
   which put 57 fF on the sensing path. The input pair sits in its own p-well
   with the bulk tied to the tail, which brings the path to about 28 fF.

Buffer lost gain at the window floor
   The first LVT load (W = 20 um, L = 3 um) left saturation and gave -28 mV
   of error at 1.55 V. It is W = 60 um, L = 2 um.

Latch kickback on the buffer output
   At fire the shared buffer output stepped by 11 mV, a code-dependent offset.
   A cascode in each flash preamp brings the step under 0.5 mV.

Comparator hysteresis, not the ladder, gave the nominal DNL
   The nominal 0.34 LSB of DNL was put down to the preamps kicking the ladder
   while the buffer settled. A one-comparator deck with ideal inputs shows the
   cause: after a decision with the level 50 mV above the tap the comparator
   tripped 3.47 mV lower than after one 50 mV below (range comparators 4.4 mV),
   and with its sr latch removed the two trip points agree to 0.005 mV. The
   nand inputs of the sr latch loaded the two strongarm outputs differently
   with the state that they held, so each threshold moved towards the last
   decision. The dnl bench started every test from an operating point that
   gmin stepping reached with the latches in arbitrary states (therm1, therm2
   and therm8 to therm13 low, the others high or half-way), so the widths
   next to a change of state were off by 0.3 LSB; the same bench with every
   latch started in the same state read 0.08 LSB. In the channel a threshold
   would move with the previous code. The sr latches now hang on two inverters
   and are nor latches, in the flash and in the range comparators.

Buffer still settling at the decision
   The flash buffer (pair 32/2 um in its p-well, lvt load 60/2 um) slewed for
   15 ns from the precharge level, rang by 35 mV until 45 ns, and was still
   moving 1 mV/ns at the decision; its input capacitance pulled the held
   capacitor with it by up to 30 mV. The load's mirror pole sat near 30 MHz. A
   pair of 16/1 um and a load of 30/1 um settle within about 25 ns with no
   ringing (phase margin 80 degrees at the window top, 65 at the floor). Their
   larger offset moves every threshold alike.

Ladder taps pushed by the preamps
   A preamp input releases charge into its tap when the level rises past the
   tap and its side of the pair turns off. With 0.5 pF to vdd on each tap the
   ladder's common mode recovered with about 70 ns: for a level at the window
   floor the taps were still 15 mV high at the decision, and 3.5 mV of each
   kick was left in the next period, which moved every threshold with the
   previous code. Bare taps recover in about 10 ns. With the tap capacitors
   removed and preamp pairs of half the area (8.5/1.4 um, offset about 1.4 mV),
   the taps are 1.25 mV high at the decision for a level at the floor, under
   0.3 mV elsewhere, and 0.04 mV of it reaches the next period.

Window top moved with the signal history
   In a channel run at tt the window top stood at 1215 mV at the decision
   through empty slices and at 1202 mV through 9 pC slices (mean 1207 and
   1197 mV). Three paths moved it: the eleven sensing nodes, precharged from
   the window top every period, returned a charge that depends on what the
   slices held; the range preamps kicked the range taps, which hang on the
   window top, with the next slice's charge; and the flash preamps' kick on
   the taps decayed into the next period. The trim DAC now makes a copy of the
   window top (a five-transistor amplifier in unity gain, 10 uA, 2 pF), and the
   flash precharges its mux nodes from the copy and feeds the range taps from
   it, so the range sampling nodes precharge, and the range comparators
   compare, against the copy. Through the same history the window top now
   stands at 1201.1 and 1200.3 mV at the decision (0.04 LSB apart) and at
   1199.95 and 1199.96 mV on average. The copy itself moves with the history
   by its load current over its gm, about 10 mV on average and 3.4 mV at the
   end of the precharge, which moves the flash's reading by about 0.15 mV and
   the range thresholds by about 5 mV either way.

Window-top copy too slow for its load
   A channel run at tt outside CI put the copy 13.6 mV above the tap through
   empty slices and 2.3 to 2.9 mV above it through 9 pC slices, so the range
   thresholds moved by 0.67 LSB with the signal history. A scratch deck on
   benches/front_end.inc with the range comparators' latches added, twelve
   empty and then twelve 9 pC slices, shows two kicks a period whose size
   depends on the slices. At the rising edge each range preamp's tail follows
   its sampled node up, and the tap-side gate hands its charge to the copy
   (17 mV through empty slices). From the falling edge the precharge returns
   the charge of the eleven sensing nodes. With 2 pF the copy's time constant
   was about 19 ns, and at the decision the copy still stood 1.5 mV above the
   window top through empty slices and 1.8 to 2.0 mV below it through 9 pC
   slices (1.5 and 4.3 mV below at the end of the precharge). The deck takes
   its switch timing from sources and has no flash latches, so it does not
   reproduce the channel's level, only the mechanism. The load capacitor is
   now 0.5 pF, which gives a time constant of about 5 ns. Through the same
   history the copy moves by 0.11 mV at most at the decision and 0.05 mV at
   the end of the precharge, at tt, ss_cold and ff_hot. A two-stage copy (a
   2 uA first stage, an 8 uA pfet output stage, 1 pF of Miller capacitance
   and 2 pF of load) was tried first. It took the kick at once, but its
   loop of about 5 MHz then undershot by 6 to 7 mV, which was still there at the
   decision, and it was not kept. The copy loop has 81.7 to 83.4 degrees of
   phase margin at the three corners (stability bench).

Range comparators tripped past their taps
   The range_trip bench found every range comparator tripping 8.2 mV of held
   drop past its own tap at tt. One decision probed at the trip point shows
   the cause. As fire rose, the StrongARM pair pulled both preamp outputs down
   by about 0.5 V, the side with the higher gate first, and behind 120 kohm
   loads the difference at the latch input fell from +35 mV to -8 mV while
   the latch decided. The same step reached the sampled node (-64 mV) and the
   tap through the pair's drain capacitance. The range preamps now have
   cascodes, as the flash preamps do, and trip 0.5 to 0.8 mV past the tap.
   A first cascode of nfet_01v8 with its body on vss held the pair's drains
   at 1.0 V, so the sampled side went into triode above about 1.45 V and the
   sensing load at no drop rose from 12.8 to 24.6 fF. nfet_01v8_lvt cascodes
   in their own wells, body on source, keep the drains near 1.2 V. The
   capacitance that the sampled node sees into the preamp then stays within
   3 fF of the plain preamp's from 1.15 to 1.6 V, and within 0.4 fF above
   1.3 V (scratch deck at tt), and the bench reads 12.9 fF.

Window-top copy offset at the corners
   With a mirror of 4/2 um the copy's mirror node sat at 1.02 V at tt and
   0.83 V at ss_cold, well below the output at 2/3 of vdd, and the unequal
   drain voltages left the copy 1.6 mV low at tt, 2.7 mV low at ss_cold and
   0.3 mV low at ff_hot (operating point). A mirror of 8/2 um brings these
   to -0.9, -2.1 and +0.8 mV. The range comparators of ranges 0 to 3 now
   trip 1.6, 2.8 and -0.1 mV of held drop from the window top at tt, ss_cold
   and ff_hot (range_trip, schematic), and range 4 about 0.2 mV lower.

Sensing switches open after the fire
   Opening the sensing switches before the comparators fire would dump their
   charge onto the small sampled node (about 9 mV). The latches fire about
   0.7 ns after the falling edge and the switches open about 6 ns later, so
   the charge lands on the integrating capacitor.

Slow dnl bench
   The bench took about 18 CPU minutes a run: 91 one-period tests, each of
   about 1900 iterations, a quarter of them in gmin stepping because the
   latches evaluate at t = 0. Starting guesses for the timing, the preamps and
   the copy bring the operating point to about 40 iterations. Every test now
   bounds all fifteen thresholds, each code starts at the estimate read off its
   preamp less the mean bias of the latches found so far, and steps of one
   resolution, doubled while the decision holds, then halve the bracket: 32
   tests nominally, about 50 under mismatch. KLU, reltol 3e-4 and trtol 15 (in
   place of 1e-4 and 7) move the level against each tap at the decision by
   under 0.03 mV and halve the iterations. A run now takes about 20 000 to
   35 000 iterations, 2 to 3 CPU minutes. Every threshold is still bracketed by
   its own latch's decisions within 0.04 LSB, and the post-processing fails a
   run whose bracket is wider or open.

Logic
-----

Vector order in d_cosim
   The first node of a d_cosim vector binds to its most significant bit, so a
   list written from bit 0 up reversed every bus. channel.sp lists the vectors
   most significant bit first.

Reset in the logic testbench
   A reset held low from time zero gave no negedge, so the registers stayed
   unknown until the first clock edge. The testbench drives rst_n from an
   unknown level to 0, as at power-up.

String case in Icarus
   A case statement on a string in the model's parameter reader compared
   wrongly in Icarus and wrote the wrong table. The reader uses an if chain.

Switch lines in the routed netlist
   With the phase rings, Yosys merged each reset_cap flop with the integrate
   flop that holds the same state, and the flow drove every port through a
   clkdlybuf4s15 output buffer. The first count of decoded switch lines
   treated that buffer as logic and read 21 on a netlist with no decode. The
   count now passes single-input buffers and inverters, and reads 0.

Channel bench after the counted start-up
   The channel bench now reads its sequence after the 32 periods of the
   counted start-up, 3.9 us into the run, and took 15.6 CPU minutes at tt in
   place of about 7. The reference still starts from .ic near its settled
   state and is settled by then (capid_spread_lsb 0.0045 at tt).

Channel bench time-out in CI
   In the CI run of commit 6048a88, which shared the machine with the crossed
   corners, the channel bench at tt ran past its 30-minute limit, and power,
   function_typical and function_corners at tt gave no value. With the
   extracted core and the window-top copy the tt run takes about 21 CPU
   minutes, so a loaded machine leaves little margin. The bench's limit is
   60 minutes.

Power-up run
   The first power-up run divided by {vdd} inside the control section, which
   ngspice read as the supply's waveform, and the drift line failed at the
   ramp's zero. The deck measures the supply at the sample time and divides
   by that.

Slow detailed routing
   At a core utilization of 30 % the stock flow's detailed router took 36
   iterations to clear a handful of metal spacing violations on met2 and
   met3, which cost 17 of the flow's 20 CPU minutes. At 20 % it finished in
   two iterations with no violation, and the flow takes 4 CPU minutes. The
   worst slack moved from 0.061 to 0.059 ns (hold at the fast corner).

Channel
-------

Full scale with low MIM at 1.71 V
   Capacitors drawn 8 % large still leave range 4 at 8.4 pC with MIM 12 %
   low at 1.71 V, because the window shrinks with vdd. Every integrating node
   is sized to 0.60 pF (1.20 pF for range 4) and so is the reference
   capacitor. Range 4 then spans 18 x 1.06 pF x 0.55 V = 10.5 pC there.

Integrating nodes larger than drawn
   With 0.60 pF drawn, the switch junctions, gate overlap and wiring added
   about 30 fF to each integrating node, so the gain was 5 % low and a 6 pC
   pulse read 431 fC low at tt (more than two bins of range 3). The
   capacitors are drawn at 0.570 pF (ranges 0 to 3) and 2 x 0.585 pF
   (range 4), so that each node with its parasitics is 0.60 or 1.20 pF and
   equals the reference capacitor.

Carry at ff_hot
   The carry bench first read 1.61 % at ff_hot against 1.5 %, and 1.23 % with
   plain current sinks in place of the trim DAC. The reference, started from tt
   node voltages, still drifted by up to 2 % at ff_hot between 1 and 3 us (trim
   DAC alone from the bench's start state), and carry is a small difference of
   two pedestals taken 200 ns apart. A first attempt put 4 pF on the mirror
   gate line in place of 1 pF. Carry read 1.11 %, but the empty slice's
   pedestal moved by 12 %, which showed that the slower line had not settled
   within the bench, and the change was not kept. The carry bench now gives
   the reference 3 us to settle, and reads 0.70, 0.68 and 1.44 % at tt,
   ss_cold and ff_hot. The margin at ff_hot is small, and the bound that the
   bench prints on the out0 parasitic (36 to 57 fF) is above the plan's
   20 fF.

Pedestal above the floor as the flash sees it
   With the input sink scaled by 18/16, range 0 held about 0.297 V with no
   signal, but the two sensing paths, precharged to the window top, pulled the
   read drop up by about 1.3 LSB, so empty slices read code 1 or 2 at tt and
   missed the nominal transfer function. The sink is back at the plain trim
   ratio, which scales the held pedestal to about 0.265 V, so the flash sees it
   just below the floor (the empty slices read code 0 at tt). The nominal
   transfer function includes the charge sharing of 50 fF of sensing load.

Channel bench too slow
   The first channel run took 24 CPU minutes at tt with the sparse solver and
   reltol of 1e-4. The channel bench runs KLU with reltol of 1e-3 and takes
   about 7 CPU minutes a corner. Other benches keep 1e-4, and .noise keeps the
   sparse solver.

Channel bench with an unsettled reference
   Starting from a supply ramp, the reference was still far from settled when
   rst_n rose, and every code was wrong (0.14 mW of supply power). The bench
   starts the reference from .ic near its settled state and holds rst_n for
   1 us. At ff_hot the bias may still drift by up to 2 % during the first
   slices, as in the carry bench.

Reference settling in the benches
   The reference takes 5 to 6 us to start from a supply ramp, which is longer
   than any block bench. The benches start it near its settled state with .ic
   and give it 1 us (3 us in the carry bench) before the first slice. Its own
   start-up is the startup bench.

Range outputs
-------------

The figures in these notes come from `signoff sim signoff/lipsplitcolumn.toml
carry` (and `linearity` where named) at tt, ss_cold and ff_hot, extracted core
and schematic bank, and from scratch copies of the carry deck that saved the
nodes named.

Rail amplifier starved by the clamp replica
   The first rail loop sank 1 uA from the replica's source and took 1 uA into
   it from the clamp replica, so the replica int switch carried nothing and the
   loop settled with the rail at 0.38 V and every switch open (range 0 gain
   8e-5 V/pC at tt). The sink now takes 1.5 uA, so the replica carries 0.5 uA.

Old switch charging the overloaded capacitor back
   With the int gates on the rail and the first channel's timing (new switch
   closing before the old one opens, the old gate falling in about 1.5 ns),
   carry of 2 pC read 2.2, 2.8 and 2.6 % and the carry sweep 2.5, 3.0 and 2.9.
   The carry bench's bound on the out0 parasitic read 164 to 198 fF. As the new
   switch pulled out0 up to its idle level, the old switch, still on, charged
   the collapsed capacitor from out0. The old gate now falls in about 0.1 ns at
   the edge and the new one rises about 0.1 ns later.

Restore of the outputs from vdd
   A restore device from vdd on each output, pulsed for 0.8 to 2.5 ns at the
   handover with its gate at vdd, took the carry of 2 pC to 0.11, 0.90 and
   0.31 %. Two faults kept it out. The straddle row read 1.54, 1.49 and 1.45:
   the restore pushed out2 about 0.2 V above its idle level, and the charge
   that the splitter then drew from out2's own capacitance, down to its
   working level under the straddling pulse's current, never reached the new
   capacitor (6.4 mV of range 2's drop, 37 fC at the input, in a scratch run
   with and without the restore). And one restore line driven by a four-input
   NAND gave each CapID a different pedestal (265.6 to 268.0 mV at tt), from
   the input's place in the series stack. A restore line a CapID, pulsed for
   0.37 ns, gave equal pedestals but straddle 1.03, 1.00 and 1.01, and at
   ss_cold it left out0 47 mV short of the level that it reached with no
   overload, so carry of 1.2 pC stayed at 2.0 %.

Catch on each capacitor
   A catch from vdd on each capacitor, gated with its int switch, stops an
   overloaded capacitor where the catch carries the splitter current. The
   switch in series then holds the output within a few tens of mV of its idle
   level, so the next capacitor pays little, and nothing is pushed above the
   idle level, so a straddling pulse loses nothing. With catches of the
   switch's own size the 2 pC carry read 0.15, 0.28 and 0.56 % and the carry
   sweep 0.45, 0.62 and 1.28, with the ff_hot worst at 0.3 pC and a second
   peak of 1.95 % at 0.8 to 1 pC, where the overloaded output still ended
   35 to 55 mV low. Catches of 0.15 um channel took that peak away, but in a DC
   run one of range 0 passed 228 nA at the window top at ff_hot. Catches of
   0.25 um pass 2.1, 0.8 and 10 nA there at tt, ss_cold and ff_hot.

Outputs under 0.7 V at full scale
   A 9 pC pulse at ss_cold pulled out0 and out1 to 0.68 V, under the 0.7 V
   that the cascodes need. Int switches and catches of twice the width on
   ranges 0 and 1 raised them to 0.70 to 0.72 V with the clamps as strong as
   before, and to 0.683 to 0.689 V with the weaker clamps kept in the end
   (next notes). The budget stays open (full_scale_headroom in
   signoff/pending).

Slow front end at ff_hot
   At ff_hot a 0.3 pC pulse still moves 3.9 fC of range 0's current (2.9 % of
   its share) after the handover, with out0 9 mV below its idle level there
   and recovering in about 20 ns (scratch run, range 0 probe current). The
   cascode bias, about 1 uA through a long diode stack, is the slowest node
   after a pulse: in a scratch copy of the extracted core with that bias at
   4 uA, the charge after the handover fell to 2.45 fC. That change is in the
   drawn booster and is not made, so the carry sweep still reads 1.08 at
   ff_hot.

Operating point under the signoff compatibility mode
   The model bench's trim deck and the channel bench's block runs read no
   pedestal (held drop -0.001 V at code 16, and 'range 3 shows no gain'), and
   later the carry bench at ss_cold none either. Their logs show ngspice in its
   hs and a compatibility modes, and with those set by hand a copy of each deck
   failed gmin and source stepping alike. The transient operating point that
   ngspice falls back on then starts the trim DAC's reference from zero, and it
   stays dead for the whole short run. At time zero every int switch was open,
   so the range outputs hung on their clamps alone and sat deep in a state
   that Newton finds hard. The front-end benches now start with CapID 3's
   switch closed, as at the end of a slice, and the decks converge by source
   stepping. The clamp replica is drawn as ten 40 um fingers beside a narrow
   follower rather than as one very wide device at a very low density, which
   failed in the same way.

   A CI run on a clean clone of 660a35b still lost one split mismatch sample
   at ss_cold to the transient fallback ('a range took no signal charge').
   front_end.inc now gives the rail loop's nodes a .nodeset near their idle
   state, as the model's decks already did, and the 20 split samples at ss_cold
   then converged (`signoff sim ... split --corner ss_cold --samples 20`, worst
   4.80 %). The next clean-clone run lost tt sample 20 the same way. With
   rshunt of 1 Tohm on every node of the front-end decks that sample's deck
   converges by gmin stepping, and the 20 samples at tt converge with no
   transient fallback (worst 4.48 %).

Clamp current under short pulses
   10 ns and 20 ns pulses at the window tops (linearity bench) lost up to 23,
   18 and 18 fC at tt, ss_cold and ff_hot with the clamp replica at 1 uA and
   400 um on the replica's own source, 20 nA a clamp at the idle level. The
   clamp takes the signal while a short pulse pulls its output down. Three
   attempts followed.

   1. No clamps: ranges 0 to 2 lost at most 2.4 fC at tt, but range 4's
      linearity at 9 pC rose from 0.05 to 0.42, because ranges 0 to 3 then
      collapse and their units leave saturation.
   2. A clamp replica five times larger (4 nA a clamp at the idle level): the
      worst loss was 13.5, 21.1 and 14.4 fC, and linearity 0.18, 0.39 and 0.20.
   3. The clamp replica's source on a narrow follower, about 50 to 90 mV under
      the idle level (2.9, 1.3 and 7.1 nA a range 0 clamp at the replica's
      level, DC run), together with the wider switches and catches above: the
      worst loss is 7.1, 12.4 and 10.4 fC, all range 4 at 10 ns, and ranges 0
      to 3 lose at most 5.4, 7.5 and 3.0 fC (range 2 at 10 ns). Linearity reads
      0.17, 0.16 and 0.18.

   The top charges of ranges 2 to 4 in 10 ns draw 290 to 900 uA at the input,
   beyond the 186 uA of a 9 pC, 50 ns pulse, and ranges 0 to 3 collapse under
   them. The signal_theft row stays in signoff/pending.

Core layout
-----------

Range outputs loaded by their tracks
   The first drawn array placed range 0 in all three live rows, with its track
   beside the vcas track. Extraction gave out0 36 fF of wiring, 9 fF of it to
   vcas, and the carry bench on the extracted core read 1.905 % at ff_hot
   against 1.5 %. Range 0 now sits in the top and bottom rows only, and its
   track runs between the out1 and out2 tracks, which swing with it. Out0
   then carries 30 fF, mostly to out1 and out2, and carry reads 0.93, 0.91
   and 1.736 % at tt, ss_cold and ff_hot. The schematic core then read
   1.457 % at ff_hot, so the limit left only about 2 fF of room on out0 at
   that corner.

Range 0 output on metal4
   With the present carry bench the metal2 tracks above, with their metal3
   bus (29.8 fF of wiring on out0), read 1.573 % at ff_hot. Out0 now leaves
   every range 0 drain through a via stack to metal4, which runs over the gap
   between the out1 and out2 tracks in both outer rows. The upper row runs its
   whole width, the lower row's drains join on either side of the centre and
   rise to the upper row, and the right riser goes on over the dummy row to
   the port at the top edge, where the integrator bank will meet it. Out0 has
   no metal2 track and no bus.

   ==============================================  ===========  ===========
   Out0 route                                      Wiring (fF)  Carry at
                                                                ff_hot (%)
   ==============================================  ===========  ===========
   Metal2 tracks and metal3 bus                    29.8         1.573
   Metal4 rows, one riser at the array centre      19.8         1.478
   Metal4 rows, lower row joined on either side    19.0         1.461
   Compact range 0 plan, metal4 (not kept)         16.6         1.411
   ==============================================  ===========  ===========

   Of the 19.0 fF, 9.0 fF belong to the cascode drain strips and their via1
   pads (3.2 fF to the cascode sources, 3.1 fF to the substrate, 1.3 fF to
   vcas, 1.0 fF to the source of the next unit and 0.6 fF to the out1 and
   out2 tracks that cross them). The eight via stacks add 1.4 fF and the
   96 um of metal4 8.6 fF. Metal4 costs about 0.09 fF/um, mostly fringe to
   the substrate and the unit gates below, and it is already at its 0.3 um
   minimum width. Metal5 would cost about as much at its 1.6 um minimum.
   Raising the in track from 2.45 to 2.8 um moved out0 by under 0.1 fF and
   was not kept.

   Carry at ff_hot falls by 0.01 to 0.02 % for each femtofarad taken off
   out0, more for the last ones, so the 1.4 % aimed at needs about 16 fF. The drains and
   via stacks alone give 10.4 fF, and the shortest route through the eight
   drains of this plan adds about 8 fF. The drawn core reads 0.746, 0.837
   and 1.461 % at tt, ss_cold and ff_hot, inside the 1.5 % limit with 0.04 %
   to spare at ff_hot, and the split bench reads 1.92 % at tt.

   A plan with range 0 in four neighbouring columns of each outer row
   ({0 0 0 0 2 1} above {1 2 0 0 0 0}, every group still symmetric about the
   centre) needs only 73 um of metal4 and reads 1.411 % at ff_hot. It changes
   the positions that every range holds in the array, which the matching
   rests on, so it is not kept.

Abutted tap rings
   The bias string was first abutted to the amplifier's tap ring. The two
   generated rings place their contacts at different heights, so the shared
   side broke the contact spacing rule. Devices of different heights are now
   placed 0.6 um apart, and abut only inside the array, where every unit and
   cascode is centred on its row.

Gate contact shorted to a drain
   Widening the bottom gate contact of the cascode bias pfet to the metal1
   minimum area made it touch the drain strip that had been extended down to
   its via, and LVS found ib_core joined to vcas. The drain now takes its via
   on its own strip.

Circuit fault behind the layout key
   Once the channel configuration simulates the extracted core, the planted
   short unit in blocks/splitter.sp no longer moves the split figure (2.624 %
   at tt with and without it), because the drawn unit is unchanged. The same
   patch is caught by lvs in the core configuration. A slip in the drawn array
   (one range 0 drain on out1) reads 31.43 % at tt in the channel
   configuration.

Block benches
-------------

Range trip bench against its own tap
   The range_trip bench took its window top from two res_high_po resistors
   of 170 and 340 um, whose end resistance put the tap 1.5 mV below 2/3 of
   vdd at tt, and it printed each trip against the tap only, so an error of
   the copy could not show. The window top now comes from twelve equal
   sections, and the bench also prints trip_above_top_mv, the held drop at
   the trip less vdd/3, which the project row range_threshold holds within
   5 mV at every corner.

Block benches loaded by the sensing inputs
   The split, linearity and carry benches first loaded every integrating node
   with two grounded 25 fF capacitors and took the window-top tap from their
   own 30 uA divider. They now share benches/front_end.inc, which loads each
   node with the range comparator's input switch and the flash's first mux
   level, both precharged from the flash ladder's own taps, the range preamps,
   the second mux level and the flash buffer, and the channel's route loads.
   The ladder's vtop also feeds the trim DAC, as in the channel. With these
   loads the linearity bench reads 0.49 at tt (0.32 before) and the split
   bench 1.27 % (1.23 % before).

Block benches with the whole flash
   A first carry sweep with the whole flash and range comparator blocks did
   not finish within 30 minutes at tt (about 2.5 CPU minutes per microsecond).
   The latches load only the preamp and buffer outputs, so the benches leave
   them out, and the switch gates come from sources with the block timing.
   The maximum time step was also 0.1 ns (the print step). With a 2 ns limit
   the held drops move by under 10 uV, and a microsecond costs about 35 CPU
   seconds.

Reference not settled at the first slice
   Started from the .ic values, the reference settles in about 2.5 us at
   ff_hot but still drifts by about 1 mV of range 0's pedestal per 100 ns at
   2.5 us at ss_cold, where its time constant is about 0.9 us. The carry,
   carry sweep, straddle and linearity benches start their first slice at
   4.8 us. The split bench starts at 1.6 us and takes the empty charge as the
   mean of the slices on either side of the pulse, so that a linear drift
   cancels. The carry and carry sweep benches take each pedestal on the
   carry slice's own CapID, interpolated in time between the nearest empty
   slices before and after. Range 0's pedestal still creeps by about 2 mV
   over the sweep, and a 9 pC pulse moves it by up to 2.7 mV for the next
   few slices, so the sweep interpolates between the empty slices within
   it (one in every cycle) and not between its first and last slices.

Carry bench
   The carry bench read the carry slice on CapID 0 against a pedestal on
   CapID 2 and converted with 0.60 pF at every corner. CapID pedestals differ
   by up to a bin in the channel, and the MIM corner moves the capacitance by
   12 %. The bench now reads both on CapID 3 and converts with range 0's gain,
   measured in the same run with 0.1 and 0.2 pC pulses. It reads 0.65, 0.72
   and 1.32 % at tt, ss_cold and ff_hot (schematic). The ff_hot figure is
   short of the 1.2 % aimed at, for the reason in the next note. With 15 fF
   on out0 in place of the channel's 3 fF, as a routed output might have, it
   reads 1.58 % at ff_hot, so the carry row holds there only if out0 stays
   short.

Carry against charge
   The carry sweep bench drives aligned pulses from 50 fC to 9 pC, each
   followed by its carry slice and one empty slice. Before any change the
   worst carry over max(1.5 % of the charge, 7 fC) was 1.55 at tt (0.8 pC
   leaves 2.33 %), 1.22 at ss_cold (1 pC, 1.83 %) and 3.16 at ff_hot (0.7 pC,
   4.74 %). At rest out0 sits at vdd minus the INT switch's Vgs (1.14 V at tt,
   1.275 V at ff_hot). Once range 0's drop passes about 0.55 V (0.6 V at
   ff_hot, where the switch already leaves saturation at the window top) the
   switch enters triode and out0 follows the capacitor down to the clamp
   level (0.97 V at tt, 1.055 V at ff_hot). At the handover the next
   capacitor pays back out0's parasitic times that step (0.17 V at tt,
   0.22 V at ff_hot), about 65 fF seen from the next capacitor. Above about
   2 pC a negative carry of about -0.4 % of the charge, which grows with the
   charge, offsets part of it. The following attempts were made on range 0.

   1. INT switches of range 0 narrowed from 4 to 1 um. out0 sits 50 to 65 mV
      lower, so the switch stays saturated further into overload. After
      1 pC at ff_hot the out0 step fell from 0.22 to 0.155 V, and the charge
      that the next capacitor paid fell by 58 %, because the INT switches are
      about 40 % of out0's capacitance. The sweep read 0.54 at tt and 1.32 at
      ff_hot (0.7 pC, 1.99 %), and the linearity bench 0.70 at ff_hot. But
      out0 now sits closer to the clamp, which leaks 58 nA at rest at tt and
      131 nA at ss_cold in place of 7 and 13 nA (DC operating point), and
      range 0's gain fell by 7.4 % at 50 fC and 10.4 % at 0.3 pC at tt, with
      9.5 mV less pedestal. Not kept.
   2. Attempt 1 with range 0's clamp narrowed from 8 to 2 um, so that its
      gate-source voltage rises with the INT switch's and its leakage at rest
      stays near the original. The sweep read 1.07 at tt (1 pC, 1.60 %) and
      1.99 at ff_hot (0.8 pC, 2.98 %). Range 0's gain fell by 1 % at tt and
      not at all at ff_hot, and 2 pC left 1.12 % at ff_hot. The linearity bench read 0.50 at ss_cold, where range 0's held
      drop at the top of its range fell by 17 mV (about 3 % of gain). The
      narrow clamp holds out0 lower at full scale, which the split,
      channel and mismatch runs would have to clear, and the sweep still
      misses at ff_hot. Not kept.
   3. A separate clamp replica for range 0 with a wider knee device, to
      bring back the clamp's leakage after attempt 1 (DC operating points
      only). A knee device of 1 by 8 um gives 12.5, 64 and 1.9 nA at rest at
      tt, ss_cold and ff_hot, because the long knee device does not track the
      INT switch, and it lowers the clamp by 113 mV at ff_hot, which makes the
      overload step larger than before. Not simulated further.

   A clamp on each capacitor, catching it before the INT switch leaves
   saturation, would leave no step on out0 at all. The catch must lie 0.15 to
   0.25 V beyond the window top to leak under 20 nA into held capacitors, and
   the switch must still be saturated there at rest, which needs out0 0.3 to
   0.4 V lower than now at ff_hot. The out0 clamp cannot then both hold 0.7 V
   with 93 uA and leak little at rest with one device. This needs an
   amplifier-driven clamp, or INT gates driven from a regulated rail below
   vdd, and both add a bias loop to the bank. It is not built.

   The carry sweep row stays a stretch row, with the figures of the
   unchanged bank above.

Straddling pulse
   A 2 pC pulse centred on the handover reads 0.50 and 1.48 pC in its two
   slices on range 2 at tt. The input line and the booster delay the current
   by about 12 ns, so the first slice gets less than half. Both together read
   within 16 fC of 2 pC at tt, 23 fC at ss_cold and 6 fC at ff_hot, against
   half a bin plus 1 % (71, 77 and 67 fC).

Linearity charges at the corner
   The linearity bench drove fixed charges, spread over each range's span at
   tt. Where the MIM capacitors are low the ranges gain more, and at the
   ss_rc_low crossing range 3's top charge held 0.619 V, past the 0.570 V
   window top, where that range is never read and its INT switch leaves
   saturation. The bench read 1.017 there. At ff_hot ranges 2 and 3 ended at
   0.656 and 0.661 V against a 0.630 V window top.

   The bench now measures each range in its second warm-start run, which holds
   an empty slice and then pulses of 0.25 to 8 pC, doubling from slice to
   slice. Range 0 is taken as the straight line through the empty slice and
   0.25 pC, and range r through the pulses of 0.25 pC times 2^r and twice
   that, both in the lower half of its window. The five charges of ranges 0 to
   3 then run from a tenth to nine tenths of the window (held drop vdd/6 to
   vdd/3), and those of range 4 from a tenth of its window to the specified
   9 pC, which its window holds at every corner. The deck writes the charges
   to linearity_charges.txt, and the post script fails if a held drop lies
   outside its window, range 4's 9 pC excepted, so that a range 4 short of
   full scale fails the fit and not the run. The first slice after a restart
   holds 20 mV more pedestal than the later ones at ss_cold, so the probe
   starts at slice 2. The top drops land 2 to 8 mV under nine tenths of the
   window at tt and 7 to 13 mV under it at ss_cold, because each line is drawn
   through the lower half of the window. The probe moves the reference that
   the run reads by about 1e-5 at tt.

Short pulses at the window tops
   Each range's top charge is also driven as aligned 10 and 20 ns pulses, and
   each is read against a 50 ns pulse of the same charge on the range's held
   drop. The difference is converted with the range's gain from the fit and
   its share of the input (8, 4, 2, 1 and 1 of 18) into charge at the range's
   own capacitor (theft_fc, with per-range figures beside it). A pulse spills
   a part of itself into the next slice that depends on its length: with the
   reference 50 ns pulse after the 20 ns one, range 4's top read 5.3 fC more
   after a 50 ns pulse of a smaller charge than the reference did at tt. Both
   short pulses and their reference now follow a 50 ns pulse of the same
   charge, and every range starts after a 50 ns pulse, as before, so ranges 0
   to 3 take ten slices and range 4 nine. The top pulse that follows the
   smaller charge then reads within 0.9 fC of the reference at the locked
   corners and 2.1 fC at ss_rc_low (top_repeat_fc).

   The planted fault range4_capacitor is still caught by linearity. The probe
   finds range 4's doubled gain and moves its lower charges down, but the top
   charge stays at 9 pC, which holds 0.76 V on the faulty range, and the fit
   reads 5.92 at tt.

   On the bank as it stands the row misses at every corner. The worst figure
   is range 1 at 10 ns at tt and ss_cold, and range 4 at 10 ns at ff_hot. A
   copy of the deck at ss_cold that saved the range outputs and probe currents
   (with the reference after the 20 ns pulse) showed out1 falling to 0.846 V
   during the 10 ns pulse against 0.913 V during the 50 ns one. Range 1's probe
   passed 7 fC less in the 10 ns slice, and the rest of its loss lies between
   out1 and the capacitor. The signal_theft row stands in signoff/pending
   until the range outputs are redesigned.

   The figures below come from `signoff sim signoff/lipsplitcolumn.toml
   linearity --corner CORNER -j 1` at each locked corner and `signoff sim
   signoff/extra/crossings.toml linearity --corner ss_rc_low -j 1`, extracted
   core and schematic bank, before and after the change. The CPU time is the
   user time of each command, with the bench before and after run side by
   side on the shared machine. Most of the increase is the longer record
   (6.06 us in place of 3.66 us).

   ==========  ==============  ========  ===============  ==========
   Corner      error_ratio     theft_fc  Worst theft      CPU s
   ==========  ==============  ========  ===============  ==========
   tt          0.497 to 0.364  11.4      range 1, 10 ns   60 to 95
   ss_cold     0.628 to 0.612  28.7      range 1, 10 ns   72 to 105
   ff_hot      0.783 to 0.400  4.8       range 4, 10 ns   76 to 117
   ss_rc_low   1.017 to 0.584  11.1      range 1, 10 ns   70 to 98
   ==========  ==============  ========  ===============  ==========

Block bench run time
   The block benches took about 280 of the 400 CPU minutes of a CI run, most
   of it in the front-end benches, whose capacitor rotation switches every node
   every period. The benches spent 1.6 us (split) or 4.8 us (the others) of
   that letting the trim DAC's reference settle from front_end.inc's .ic,
   whose values are tt's. At ss_cold the follower gate settles 0.19 V below
   its .ic and the mirror 39 mV above it, and at ff_hot 0.24 V above and
   58 mV below. The loop settles in about 1.2 us, and the mirror filter then
   follows with a time constant of about 0.5 us at tt and 0.8 us at ss_cold,
   because the 70 kohm filter device drives the 1 pF capacitor and every sink
   gate.

   front_end.inc now takes its .ic values from parameters (reference_held,
   reference_amp, reference_gate, reference_diode, reference_mirror), and
   every front-end bench starts warm. It runs 1.2 us with the line idle, reads
   held, amp and gate at the end of the run and the diode's mean over its
   last 400 ns, and restarts from them with the mirror at the diode's mean.
   The carry, carry sweep, straddle and linearity benches repeat this with a
   0.8 us run and start slice 0 at 0.8 us of the recorded run. Range 0's
   pedestal then moves by at most 0.25 mV between the carry bench's first and
   last empty slices on each CapID, 1.2 us apart, at any corner (0.36 mV at
   ss_cold before). The split bench starts warm once and records from 0.4 us,
   one rotation after the restart, and its empty slices cancel the linear part
   of what is left. reset loads the header's options again, so every bench
   sets its options after each restart.

   The split bench runs KLU with reltol 1e-3, because it integrates probe
   currents over whole slices. The benches that read held drops run KLU with
   the header's reltol of 1e-4. With 1e-3 the carry bench read 1.561 % at
   ff_hot in place of 1.467 %, and with 3e-4 it read 1.455 %, so a looser
   reltol moves held drops by a large share of that row's 0.03 % margin. The
   straddle bench reads four empty slices ahead of its pulses in place of
   eight. The stability bench runs its two ac sweeps with KLU, and the
   start-up bench runs both supply ramps with KLU and reltol 1e-3, which is
   far inside its 2 % criterion.

   The figures below come from `signoff sim signoff/lipsplitcolumn.toml
   BENCH --corner tt,ss_cold,ff_hot --samples 0` on the extracted core with
   the other blocks as schematics, before and after the change. The carry
   sweep's figures before are those of the CI run of 6048a88, and its CPU
   time before is the idle-machine time at tt. The other CPU times are the
   mean over the three corners on the shared machine.

   ===========  =============  ================  ================  ================  ==========
   Bench        Figure         tt                ss_cold           ff_hot            CPU s
   ===========  =============  ================  ================  ================  ==========
   split        error_pct      1.928 to 1.948    1.974 to 2.078    1.854 to 1.862    84 to 33
   linearity    error_ratio    0.4949 to 0.495   0.6214 to 0.6224  0.7812 to 0.7812  333 to 195
   carry        carry_pct      0.7845 to 0.7853  0.8686 to 0.8694  1.467 to 1.467    297 to 153
   carry_sweep  carry_ratio    1.85 to 1.85      1.43 to 1.43      3.65 to 3.646     445 to 249
   straddle     error_ratio    0.3178 to 0.317   0.3806 to 0.3831  0.1278 to 0.1291  292 to 161
   startup      settle_us      4.875 to 4.880    5.976 to 5.970    4.281 to 4.279    146 to 67
   stability    pm_deg, worst  64.90 to 64.90    66.00 to 66.00    63.99 to 63.99    42 to 35
   ===========  =============  ================  ================  ================  ==========

   Started from the old .ic with its first slice at 4.8 us, the split bench
   reads 2.059 % at ss_cold (KLU, reltol 1e-3), so the warm start moves that
   corner towards its settled value. Three mismatch samples at tt read
   3.297, 1.203 and 2.716 % (3.248, 1.188 and 2.662 % before).

   The dnl bench needs two one-period tests a code to bracket each threshold
   within 0.04 LSB, and two more find the preamp slope, so a nominal run
   takes 32 tests of about 700 iterations each. Under mismatch a latch whose
   offset lies more than one bracket from the estimate took two more tests,
   because the second step was doubled, and two samples at tt took 46 and 48
   tests. Most of those latches lie one to two brackets out, so the search
   now doubles from the third step. The samples take 45 and 40 tests and
   339 CPU s in place of 391 together, their thresholds move by at most
   0.015 mV and their DNL stays at 0.2300 and 0.3253 LSB, and the nominal run
   is unchanged (32 tests, 0.0083 LSB). A bracket of 0.08 LSB would leave a
   DNL error of up to 0.08 LSB against the 0.16 LSB left at the worst sample
   of the CI run. With reltol 1e-3 in place of 3e-4 the nominal run took 35 %
   fewer iterations (14 045 against 21 684), but threshold 4 moved by 0.76 mV
   and the run read 0.043 LSB in place of 0.008.

Model
-----

Flash read without the sensing paths
   The model compared the held drop with the flash thresholds directly, and
   its range 0 pedestal sat at the window floor (0.3 V). The flash reads the
   drop after the 50 fF of the two sensing paths, precharged to the window
   top, have shared with it, and the trim sets the held pedestal to 0.275 V.
   Over the main sequence the model read one code away from the channel
   bench's nominal transfer function at 6 of the 16 slices, for example
   (0, 12) for 310 fC in place of (0, 11). The model now shares each drop
   with sensing_capacitance before the flash, and its nominal pedestals are
   those of the trimmed channel. It gives the nominal codes of every slice.

Unknown outputs in Icarus
   In the model run, $isunknown returned true for a known 10-bit word of
   capid, exponent, mantissa and valid (Icarus 13), and the run stopped at
   its first code. The run tests the word's parity against x instead. The
   31-bit word that the logic testbench tests gave the right answer with and
   without unknown bits.

Calibration transitions
   With transitions into mantissa 2 and 14 and range 2's gain 10 % high
   (tests/cases/model_range2_gain_high.txt), the least charge that reached
   (2, 2) read (1, 15) just below and (2, 2) above. Range 2 takes over at
   mantissa 2.7 there, so that charge was the range boundary and not a
   transition. The calibration uses mantissa 4 and 14, and fails when the
   codes on either side of a transition are not the two codes of that
   transition.

Top code wider than a step
   With the first parameter files from the block runs, the calibrated
   reconstruction read 1.89, 2.30 and 1.98 at tt, ss_cold and ff_hot, and
   every worst pulse read mantissa 15. The range comparators trip 11 to 20 mV
   of held drop above the ladder's window top, so the top code of ranges 0 to
   3 is 1.9 to 2.3 steps wide and reconstructing it as one step missed by up
   to one step. The calibration now also finds, for each of these ranges and
   CapIDs, the least charge that reaches mantissa 15 and the charge at which
   the next range takes over, and reconstructs the top code to their middle
   with their difference as its bin. With a step as the bin of every code the
   sweep still read 1.14 to 1.35. The range comparators' threshold was
   mended later, and the rest of the width came from the model's held drop
   (Held drop read before the INT switch opened).

Held drop read before the INT switch opened
   The model read the held drop 101 ns into its slice, but range 0's INT
   switch opens about 3 ns after the edge (gate at half swing at 103 ns at
   ss_cold), while the range switch is already closed. A scratch deck on
   benches/front_end.inc at ss_cold, with the bank of the earlier design
   (range 0's switch 4 um wide) and range 0's range switch held open, shows
   the capacitor still integrating the output's idle current at 2.7 mV/ns
   and then taking the switch's injection, 10.3 mV of drop in all from 101
   to 104 ns at every drop from 0.26 to 0.46 V. With the range switch closed
   the sampled node, precharged to the window top, adds 2 to 5 mV more below
   the top and nothing at it. The model's fit of the drop at 190 ns against
   that at 101 ns gave a slope of 0.986 and an offset of 19 mV, so the flash
   thresholds were taken back 13 to 16 mV below the drop that the flash
   sees, while the range thresholds from range_trip, whose held capacitor has
   no INT switch, were not moved. The top code of ranges 0 to 3 then read
   1.71 steps and recon_ratio_ladder_bin 1.19 at ss_cold. The added drop is
   real and every comparator sees it, but it differs by range (with the 8 um
   switch, 16 mV on range 0 and 2 mV on range 3 at the window top at
   ss_cold, and about 0 on range 4), so the model now reads the held drop at
   110 ns, after the switch has opened and the sampled node has settled.
   From there to the flash's connection the drop moves by under 0.7 mV. The
   model bench then reads a top code of 1.00, 1.14 and 0.71 steps and
   recon_ratio_ladder_bin 0.804, 0.821 and 0.815 at tt, ss_cold and ff_hot.
   The top code at ff_hot is narrow because the flash's own thresholds sit
   high there (t14 at 615.0 mV against 610.3 mV, t0 at 322.9 mV against
   315.0 mV, as the flash sees them), while the range comparators trip at
   the window top.

Rail loop off after source stepping failed
   The first model bench at ss_cold with the bank's new clamp follower
   stopped at "pedestal does not rise with the trim code". At trim codes 16
   and 22 gmin and source stepping failed, and the transient op that ngspice
   falls back to left the bank's rail at 0.60 V and the reference's held node
   at 0.47 V in place of 1.58 V and 1.14 V, so the pedestal read 9 mV. The
   model's front-end decks now set nodes of the rail loop near their idle
   values (.nodeset), and source stepping completes at every code.

Coarse flash brackets in the model
   The model's flash thresholds came from the dnl search with brackets of
   0.25 LSB, which saved 15 CPU seconds a run. Each threshold then sat up to
   0.125 LSB from its latch's decision, the parameter files read 0.24 LSB of
   DNL against 0.008 to 0.04 in the dnl bench, and codes away from the top
   reconstructed up to 1.17 times the allowed error at ss_cold. The threshold
   runs now close their brackets at the dnl bench's 0.04 LSB, and the sweep
   reads 0.80, 0.84 and 0.81 at tt, ss_cold and ff_hot.

Neighbouring codes counted as disagreeing
   The first channel runs with the model beside the transistors counted one
   pulse at tt and ff_hot and two at ss_cold, each one code apart on one
   range (for example (4, 6) against (4, 7) at 9 pC). The codes were decoded
   to the centres of their measured bins, whose spacing exceeds the mean step
   where neighbouring codes are wider than it, and the difference was held to
   one mean step. Within one range the comparison now counts code steps, and
   charges are compared only when the ranges differ. model_disagree reads 0
   at the three corners from the same runs.

CI run time
   The CI run of 6048a88 spent 429.6 CPU minutes against an aim of 180. The
   block benches now start warm on KLU (Block bench run time), the flow runs
   at 20 % utilization (Slow detailed routing), and the channel bench
   releases reset at 0.25 us instead of 1.05 us, which cuts 0.8 us of its
   5.9 us run (20 469 time points in place of 23 387 at tt). The model bench,
   the block runs that the channel bench makes for the model and the model
   fault's rerun of the model bench came in at the same time, and the CI run
   of 5023e72 on a clean clone spent 291.9 CPU minutes (56 minutes on 8
   cores). The channel bench with its block runs takes about 22 CPU minutes a
   corner, and its transient takes 45 ms a time point, which neither trtol 15
   (7 % fewer CPU seconds) nor Gear integration (18 % more) changed much.
   signoff/pending listed the miss until the second round below.

Parameter files against the model
   The first parameter files from the block runs stopped the model run with
   "unknown name input_carry", because the block runs fit a reread of the
   last slice's charge that the model did not have, and they gave flash
   thresholds as held drops while the model shared every drop with 50 fF of
   sensing capacitance before its flash. The model now adds input_carry times
   the gain times the last slice's charge, and the block runs write a
   sensing_capacitance of 0, so that no sharing is counted twice.

Channel bench report
   The first channel bench runs with the model crashed after their block
   runs, while printing the model's slices, because the slice table is a
   dictionary keyed by slice and was walked as a list. No figure was lost,
   and model_disagree was taken from the files that the runs had left. The
   bench now walks the table by its keys.


CI run time, second round
   The CI run of 5023e72 spent 291.9 CPU minutes against the aim of 180. Its
   run folders' file times put the channel bench at about 77 minutes, the 66
   split runs at 50, the 10 dnl samples at 42, the model bench at 32 and its
   fault's rerun at about 21, the carry sweep at 18, linearity at 14, carry
   at 11 and straddle at 10. ngspice's expansion of the kit's device
   subcircuits costs about 10 s each time a front-end deck is read or reset
   and 67 s for the channel deck; it is paid once a run and once a restart,
   and was not reduced. The cuts below were each run with `signoff sim
   signoff/lipsplitcolumn.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`
   on the extracted core, other blocks as schematics.

   - Warm starts. Only the settled reference is read from a front-end
     bench's idle runs, so they take reltol 5e-2 and a 10 ns step ceiling;
     the record still runs at the bench's own reltol. The split reads 1.948,
     2.078 and 1.862 % as before, linearity 0.495, 0.6224 and 0.7812 as
     before, and the three split runs took 107 CPU s in place of 152.
   - Records. Linearity and straddle records run at reltol 1e-3 in place of
     1e-4, which moves their error ratios by at most 0.003 and 0.004. The
     carry records keep 1e-4, because 1e-3 moved the carry at ff_hot by 0.09
     % against a margin of 0.03 %.
   - One carry bench. The carry bench's 2 pC pulse was the carry sweep's
     2 pC point, and the straddle bench's gain pulses were two of its aligned
     pulses, so the carry bench now runs the sweep with a straddling pulse
     after it, under one warm start, and prints the carry, carry sweep and
     straddle figures. Its 2 pC carry reads 0.7816, 0.8707 and 1.467 % (the
     carry bench read 0.7852, 0.8692 and 1.467 %), the sweep 1.85, 1.431 and
     3.646, and the straddle 0.3174, 0.3856 and 0.1273 (0.3136, 0.3789 and
     0.1273 on its own at reltol 1e-3). A corner took about 310 s, where the
     three benches took 505 s with loose warm starts.
   - dnl. The deck placed an unpowered trim DAC only to bring its
     window-top copy's subcircuit, and its 48 devices took about a fifth of
     each test (31 CPU s in place of 38 for four tests). The deck now
     includes the trim DAC's file instead. The mismatch draws follow the
     instance order, so the samples are new draws: samples 1 and 2 read 0.2941
     and 0.2473 LSB (0.2300 and 0.3253 before).
   - Model bench. One warm start at the corner serves every trim code and
     the front-end run, whose record starts 0.8 us after it in place of 3.2
     us from the .ic; the trim runs are read on slices 4 and 5, 0.15 to 0.34
     mV below slices 8 and 9. The codes found stay 19, 21 and 16, recon_ratio
     reads 0.8007, 0.8403 and 0.8132 (0.8008, 0.8412 and 0.8132), and the
     simulations of a corner took 470 to 510 CPU s in place of 600 to 660.
   - Channel bench. Its sequence waited 3.2 us for the logic's counted
     start-up of 32 periods, 63 % of the run. The bench now runs the logic
     built with a start-up count of 8 periods (Makefile, BENCH_STARTUP) and
     the model run likewise, and starts the reference from the front end's
     warm start at the corner, so slice 0 starts at 0.7 us and the run stops
     at 2.65 us in place of 5.1 us. The logic's own count is checked by the
     logic testbench and the power-up run. With the 8-period count, a 2 ns
     step ceiling and reltol 1e-3, every code at tt and ff_hot is the CI
     run's, slice 7 (0.6 pC) at ss_cold reads (1, 3) in place of (1, 2),
     model_disagree is 0 at every corner, and the CapID spread of range 0
     reads 0.039, 0.046 and 0.028 LSB. reltol 2e-3 then left every code
     unchanged at all three corners, with the CapID spread at 0.045, 0.059
     and 0.030 LSB, and a corner of the bench took 852 to 871 CPU s in place
     of about 1520 in the CI run of 5023e72. A count of 4 periods put the empty
     slices that the CapID spread reads right after reset, where it read
     0.088, 0.121 and 0.051 LSB, and was not kept, because that row is to be
     read in steady state.
   - Time-step tolerance. The CI run of 1cbce77 with the cuts above spent
     195.1 CPU minutes (37 minutes on 8 cores), with the split runs at about
     46, the dnl samples and the channel bench at about 43 each, the model
     bench at 26 and the carry bench at 20. A looser trtol keeps most of
     them close: in the dnl bench trtol 30 in place of 15 moves the nominal
     thresholds at tt by 0.03 to 0.21 mV and each code's width by at most
     0.002 LSB, with the same 32 tests in 82 CPU s in place of 102; in the
     carry records trtol 15 in place of 7 moves the 2 pC carry to 0.7754,
     0.8568 and 1.47 %; in the linearity records trtol 30 moves the error
     ratio to 0.4974, 0.6276 and 0.7831; in the start-up bench trtol 30 moves
     each settling time by under 0.01 us. The split runs keep trtol 7,
     because trtol 30 moved their figures by up to 0.08 % for 8 % less time.
     The CI run of c1d986e on a clean clone then spent 169.6 CPU minutes (31
     minutes on 8 cores): the channel bench about 42, the split runs 37, the
     dnl samples 29, the model bench 24 and the carry bench 12, with every row
     met as before. recon_ratio moved to 0.784, 0.837 and 0.818 with the
     flash search's trtol. Clean-clone runs of ad467f8 and 5b94487, whose
     figures are identical, spent 179.4 and 186.5 CPU minutes: under
     contention the split runs took 37 to 52 minutes and the channel bench 41
     to 46, so the aim is not met reliably, and signoff/pending keeps it.
   - Model fault. The ladder fault was caught by the reconstruction row,
     which reran the model bench at three corners (about 21 CPU minutes). The
     circuit fault that moves a figure of the model is now range 4 drawn with
     one MIM unit a CapID in place of two (tests/faults/range4_capacitor.patch),
     which nearly doubles range 4's gain and halves its capacitance, both
     figures of the model, and is caught by linearity (2.662 at tt).

dnl deck without the trim DAC
   With the unpowered trim DAC taken out of the dnl deck, every sample
   stopped with "unknown subckt ... trim_window_copy", because signoff brings
   only the cells that a deck places, and the window-top copy is a subcircuit
   of the trim DAC's file. The deck now includes that file, and the model's
   threshold run drops the include, since its corner netlist holds the file.

Channel start-up count off the CapID rotation
   A channel bench built with a start-up count of 6 put slice 0 of the
   sequence on CapID 2, so all 16 slices were counted as CapIDs out of order
   (function_errors 16), although every code matched the run with 8. The
   CapID rotation has four steps, so the count must be a multiple of 4; the
   Makefile and model/model_run.sv say so, and the count stays at 8.

Model fault with a code of no width
   A first fault for the reconstruction row wired flash comparator 7 to tap
   t7 in place of t8, so that code 7 had no width. The model bench stopped at
   its check that the flash thresholds rise ("thresholds do not rise"), and
   the row had no value rather than a moved figure. The fault now draws the
   ladder section between t7 and t8 two units long
   (tests/faults/ladder_section.patch), which the model takes as a code two
   steps wide. At tt on a patched copy the model bench reads recon_ratio
   1.397 and flash_dnl_lsb 0.695 (trim code 18), against 0.784 and 0.008
   (code 19) unpatched. Its entry reruns the model bench at three corners in
   CI, about 6 CPU minutes each at tt.
