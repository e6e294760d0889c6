Design review
=============

The architecture was reviewed before design work by reviewers who saw only the
specification and the plan. Each row below is a failing case that they showed,
with the change that the plan took and the run that covers it. Rows R1 to R10
come from the first review, rows S1 and S2 from a second reading of the plan,
rows C1 to C9 from a review of the first whole channel, which read the
netlists, the CI waveforms and longer runs of the channel deck, rows D1 to D5
from a review of the channel as landed with its drawn core and model, rows R11
to R15 from a review of the plan for the range outputs, and rows E1 to E4 from
a review of the range outputs as built, by one reviewer who saw only the
specification, the plan and a description of the bank with its netlist and
who ran schematic decks with ideal current sinks for the splitter.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - After a 2 pC pulse, range 0 is clamped with about 0.7 V of drop and
       hands 0.74 V times its 30 fF output parasitic (22 fC, 1.1 %) to the
       empty next slice, so carry reaches about 2 % against 1.5 %.
     - high
     - Common-gate nfet_01v8_lvt INT switches with their gates at vdd hold each
       range output near vdd minus Vgs whatever the capacitor drop. The out0
       parasitic is held under 20 fF with at most 0.25 V of handover step.
     - carry bench at every corner
   * - R2
     - Units of 10 um2 sit in weak inversion at 1 pC, so the range 3 to 4
       ratio has a sigma of 3.9 % and 20 samples all pass 8 % with a
       probability of only 0.29.
     - high
     - Unit area of at least 25 um2 and sixteen separate instances, so each
       draws its own mismatch.
     - split_ratio_mismatch, 20 samples at each corner
   * - R3
     - At ss, 1.71 V and 0 C one clamp device cannot both leak under 1 nA at
       the window top and hold the range output at 0.8 V with 93 uA.
     - high
     - Clamp leakage bound of 20 nA at the window top, `in` at most 0.40 V
       with a weak-inversion LVT booster, and a replica-biased clamp on each
       range output.
     - linearity at the top of ranges 3 and 4, the 9 pC pulse of the main
       sequence
   * - R4
     - With the kit's low MIM corner, 1 pF becomes 0.882 pF and range 4 tops
       out at 8.6 pC at 1.89 V, so 9 pC reads (4, 15).
     - high
     - Every integrating capacitor drawn 8 % large, keeping range 4 at twice
       the others. Superseded by S2.
     - main sequence 9 pC pulse at ff_hot
   * - R5
     - The range comparator and the flash see different amounts of charge
       sharing, so range r+1 starts 6 mV below the flash floor and the
       reconstruction misses at 300 fC by 25.6 fC against 22 fC.
     - high
     - Every sensing node is precharged to the window-top tap, which is the
       fixed point of the charge sharing, and each range comparator has its
       own tap.
     - main sequence pulses at 310 fC and 4.8 pC, model sweep (pending)
   * - R6
     - A range select registered on the edge that closes the sensing switches
       shares the mux node with the previous slice's range for 1 to 2 ns,
       which reads a 3.2 pC pulse 0.72 LSB high after an empty slice.
     - medium
     - The select is registered at the start of the DIG period while every mux
       node is still precharged, and the sensing switches close a few
       nanoseconds later, so no node carries a previous range.
     - main sequence (empty then 3.2 pC, 600 fC then 1.5 pC)
   * - R7
     - Range 0 clamps at the same level after 2 pC and after 9 pC, so a model
       with one carry fraction fitted at 2 pC predicts 77 fC too much after
       9 pC.
     - high
     - The model carries charge per range as the output parasitic times its
       voltage step.
     - model_agreement (model pending)
   * - R8
     - A pedestal trimmed to 0.328 V hands range 0 over at 272 fC and range
       1's first bin becomes 13.7 % of the charge.
     - medium
     - Range 0's pedestal is trimmed to the window floor as the flash sees it,
       rounding the code down.
     - model bench (pending)
   * - R9
     - With rst_n held, CapID 0 integrates with no reset and reads (3, 6) in
       its first empty slice.
     - medium
     - While rst_n is low every reset switch is on and CapID 0's INT switch
       feeds its reset pfet. The first integration starts at the first edge
       after release and `valid` stays low for three results. Superseded by C4
       and C8.
     - channel bench, which holds rst_n for 1 us after the supply ramp
   * - R10
     - A DNL ramp fine enough for 0.1 LSB takes about 45 CPU minutes a sample.
     - medium
     - Each threshold is found by bisection with one-period transients.
     - dnl bench, 10 samples at tt
   * - S1
     - The break-before-make gap between INT switches is dead time. A 9 pC
       pulse centred on a slice boundary sends 29 fC of range 3's current into
       the clamp during a 3 ns gap, 0.47 pC at the input, which neither slice
       reads.
     - high
     - The INT switches cross over: the next switch closes about 0.3 ns
       before the last one opens, so no slice current reaches a clamp.
     - carry bench (the slice before a 2 pC pulse reads 0.2 fC more; its
       straddling pulse gives the project row straddle, at every corner)
   * - S2
     - The 8 % capacitor margin of R4 was checked only at 1.89 V. With MIM
       12 % low at 1.71 V range 4 spans 16 x 0.950 pF x 0.552 V = 8.4 pC, so
       9 pC saturates at (4, 15).
     - high
     - Every integrating node is sized to 0.60 pF (1.20 pF for range 4) with
       its parasitics, and the reference capacitor to 0.60 pF, so range 4
       spans 10.5 pC with MIM 12 % low at 1.71 V.
     - the linearity deck run once outside CI with tt devices, low MIM, high
       resistors, 1.71 V and 25 C: range 4 holds 0.443 V at 9.04 pC against
       a 0.570 V window top; a recorded sweep is pending
   * - C1
     - The nominal flash had 0.34 LSB of DNL before any mismatch, and one of
       ten mismatch samples at tt read 0.70 LSB. The cause named was dynamic,
       the preamp inputs kicking the ladder taps while the buffer slewed.
     - high
     - Partly wrong. The main cause was hysteresis: each comparator's SR
       latch loaded the StrongARM outputs by its held state, so a threshold
       moved 3.5 mV towards the last decision (4.4 mV in the range
       comparators). Two inverters now stand between the StrongARM and a NOR
       latch in both blocks. The buffer ringing and the tap kick were real
       too: a smaller buffer settles in about 25 ns, the tap capacitors are
       gone and the preamp pair is halved, and a larger StrongARM wins back
       the offset.
     - dnl at every corner (nominal 0.008, 0.040 and 0.006 LSB) and
       10 samples at tt (0.14 to 0.44 LSB), schematic
   * - C2
     - The carry is largest where range 0 just overloads, not at 2 pC.
       Aligned pulses of 0.5 to 1 pC left 1.8 to 5.3 % in the next slice,
       because the INT switch leaves saturation once the drop passes about
       0.55 V and out0, with about 65 fF on it, follows the capacitor down
       to the clamp level.
     - high
     - Shown right by the carry bench's sweep, whose project row (at most
       1.5 % of the charge or 7 fC) is a stretch row until it is met. Three
       attempts on range 0 are recorded in the design notes and none is
       kept. The fix needs an amplifier-driven clamp or INT gates on a
       regulated rail, and is open.
     - carry_sweep at every corner (schematic bank, stretch)
   * - C3
     - The carry bench read the carry slice on CapID 0 against a pedestal on
       CapID 2, converted with the nominal 0.60 pF and had no wire load on
       out0.
     - medium
     - Both slices on CapID 3, charge converted with range 0's gain measured
       in the same run, the channel's route loads, and the extracted core.
     - carry at every corner
   * - C4
     - The first slice after reset starts when the reset pfets release, with
       its INT switch already on, and held 287 mV against 266 to 269 mV for
       the next three, so capid_pedestal read 1.12 LSB from that slice alone.
       The benches also started the reference from .ic and gave it 1 us, and
       range 0's pedestal rose from 269 to 276 mV over the next 3.5 us.
     - medium
     - In reset CapID 3 holds the input, so CapID 0 opens at an ordinary INT
       crossover. valid waits for the counted start-up of C8, and the channel
       bench reads its sequence 3.9 us after the reference's start, in steady
       state.
     - channel bench at tt (`signoff sim signoff/lipsplitcolumn.toml channel
       --corner tt`, schematic): capid_spread_lsb 0.0045
   * - C5
     - The split, linearity and carry benches loaded each integrating node
       with two grounded 25 fF capacitors and took the window top from their
       own divider.
     - medium
     - benches/front_end.inc loads each node with the range comparator input
       switch and preamp, the flash mux levels and buffer, precharged from
       the flash's own taps, and the channel's route loads. The latches are
       left out.
     - split, linearity and carry
   * - C6
     - The window-top tap also precharged five range sampling nodes and six
       mux nodes, which returned a charge that depends on what the slices
       held. vtop sat at 1215 mV through empty slices and 1202 mV through
       9 pC slices, a window shift of 0.7 LSB.
     - high
     - The trim DAC makes a buffered copy of the window top (vpre, a
       five-transistor amplifier of 10 uA with 2 pF). The mux precharge and
       the five range taps take the copy, so the sensing charge and the range
       preamps' kickback stay off the ladder.
     - a channel run outside CI through empty and then 9 pC slices, on a
       scratch copy of benches/channel.sp (vtop 0.83 mV or 0.044 LSB apart
       at the decision, schematic), stability (the copy's
       loop), startup and dnl with the sensing nodes precharging
   * - C7
     - integrate and reset_cap were decoded from the two-bit count, and at the
       1 to 2 and 3 to 0 steps the decode could pulse reset_cap of a
       capacitor still to be compared or digitized. A 50 ps runt removes about
       5 fC (0.45 LSB). d_cosim has no delays, so no run could show it.
     - high
     - Every switch line (integrate, reset_cap, compare, digitize,
       range_select) is a flop output in rings of one-hot registers. The flow
       script counts the switch lines of the routed netlist that are not
       driven straight from a flop through buffers or inverters.
     - row switch_drivers (flow.decoded_switch_lines, 0 on the routed netlist
       of `bash flow/run`); logic testbench
   * - C8
     - valid rose three results after reset, but the reference needs 4 to
       6 us from a supply ramp, so about 40 results at power-up were flagged
       valid while the pedestal still moved.
     - medium
     - valid stays low for a counted start-up of 32 periods after reset, and
       the datasheet asks for clk from the supply ramp and rst_n low for
       3 us after it.
     - `make power-up` (benches/power_up.sp at tt, schematic): valid rises
       6.20 us after the ramp, and range 0's pedestal then moves by
       0.023 LSB over 1.6 us; logic testbench
   * - C9
     - The locked corners move every parameter the same way and leave the
       crossings untried: slow devices at high supply or hot, fast devices at
       low supply or cold, and passives against transistors.
     - medium
     - The shortest bench of every block was run at seven crossings
       (doc/crossings.rst). Linearity misses at ss_rc_low (1.013, range 3)
       and carry at ff_rc_high (1.72 %). Both stay in signoff/pending, not
       mended. Every other figure holds at every crossing.
     - `make crossings` (signoff/extra/crossings.toml), outside CI
   * - R11
     - With the plan's 1.08 pF on range 4, 9 pC at 1.71 V and the kit's low
       MIM corner reads (4, 15), 0.7 pC low.
     - high
     - None needed: the bank as built has 0.60 and 1.20 pF nodes.
     - linearity at tt_1v71_rc_low (make crossings)
   * - R12
     - After 2 pC at ff_hot a rail alone leaves out0 at least 136 mV below
       its idle level on the clamp; less capacitance alone cannot go under
       about 32 fF; an amplifier clamp's reference must sit below the 60 mV
       dip of a 10 ns pulse.
     - high
     - A catch on each capacitor replaces the restore that the plan proposed
       (design notes, Range outputs).
     - carry_sweep, signal_theft, power
   * - R13
     - An amplifier clamp fast enough for the onset of an overload has no
       phase margin at the slice end, where the collapsed capacitor sits on
       out0 through the triode switch.
     - high
     - No amplifier clamp is used.
     - none
   * - R14
     - A restore that acts while an aligned pulse flows takes its current
       from vdd in place of the capacitor, 28 fC of a 10 ns, 0.3 pC pulse.
     - medium
     - No restore is used. The catch acts on the capacitor and takes nothing
       from a range whose drop lies inside the window.
     - straddle, signal_theft
   * - R15
     - Once a pulse has ended a switch carries only its pedestal current and
       its output sits about 100 mV higher, with no Vds left at a 0.62 V drop
       on range 4 at ss_cold.
     - medium
     - The outputs idle at 5/9 of vdd, so a switch keeps about 0.13 V at the
       window top plus 50 mV at 1.71 V.
     - linearity at the 1.71 V crossings
   * - D1
     - The range outputs idled at vdd minus the Vgs of their int switch
       (out0 at 1.279 V at ff_hot), so a switch left saturation at a 0.58 V
       drop, inside the window. out0 (82 fF) fell 95 mV by the end of a
       0.5 pC slice and 0.2 V from 0.7 pC on; carry_sweep read 3.63 at
       ff_hot, carry 1.72 % at ff_rc_high and linearity 1.013 at ss_rc_low.
     - high
     - The int gates run from a rail that an amplifier sets with a replica
       int switch, so every output idles at 5/9 of vdd. Each capacitor has a
       catch from vdd, gated with its own int switch, that stops an overloaded
       capacitor before its output collapses. The old switch opens before
       the new one closes. The output clamps take their gate from a replica
       at the idle level. Restores of the outputs from vdd were tried and
       dropped (design notes, Range outputs).
     - carry, carry_sweep, straddle, linearity with short pulses
       (signal_theft), stability (rail loop), startup (rail), crossings
   * - D2
     - The trim DAC's window-top copy sat 13.6 mV above the tap through
       empty slices and 1.9 to 2.5 mV above it through 9 pC slices, so the
       range thresholds sat 10 to 14 mV above the window top and moved
       0.67 LSB with the signal history.
     - high
     - The copy's load capacitor is 0.5 pF in place of 2 pF, so it settles
       within a period, and the range preamps are cascoded with lvt devices in
       their own wells, so the latch kickback no longer moves the decision.
       The range comparators trip within 3 mV of held drop of the window top.
     - range_threshold row (range_trip bench); recon_ratio_ladder_bin from
       the model bench; dnl
   * - D3
     - The circuit fault meant to move a figure of the model (range 4 drawn
       with one MIM unit a CapID) is caught by linearity, a transistor row, so
       no run shows a model figure moving.
     - medium
     - A second circuit fault, tests/faults/ladder_section.patch, draws the
       flash ladder's section between taps t7 and t8 two units long. Two-point
       calibration cannot remove a code twice as wide, and the model takes
       its flash thresholds from the faulty flash. The fault's entry fails
       the reconstruction row.
     - model bench at tt on a patched copy (`signoff sim
       signoff/lipsplitcolumn.toml model --corner tt`, extracted core):
       recon_ratio 1.397 against 0.784 unpatched; the [[fault]] entry at
       every corner in CI
   * - D4
     - A large pulse takes about 0.75 % of its charge out of the next slice,
       about 67 fC after 9 pC, more than two range 0 bins. The model's
       input_carry predicts it, but its cause was written nowhere.
     - medium
     - The booster leaves the unit gate bus 25 to 33 mV low and the cascode
       bias 29 to 55 mV high at the next slice's start, and as they return
       the units take up 83 to 107 fC that the input sink draws in place of
       range current. The sink, the line and `in` are at rest. The cost is
       stated in the datasheet's error budget (1.0 to 1.45 range 0 bins for
       a small pulse right after 9 pC). Not reduced, because a change to the
       booster means redrawing the core and rerunning the split, linearity
       and carry rows.
     - `make front-end-lag` (signoff/extra/front_end.toml, extracted core):
       after_large_range4_pct -1.13, -1.19 and -0.92 % and after_large_fc
       -39, -36 and -28 fC at tt, ss_cold and ff_hot; carry sweep at 4 and
       9 pC
   * - D5
     - The front end lags the line by 12 to 15 ns, so a pulse that ends late
       in a slice puts a share of itself into the next one. Charge is kept,
       but the lag was stated nowhere and the model has none.
     - medium
     - The datasheet states the lag (13.7 to 23.4 ns for small pulses, 5.4
       to 5.7 ns for 9 pC, centroid to centroid from the line's resistor),
       the shape of the first 8 ns and the clock alignment. The model does
       not carry the lag yet.
     - `make front-end-lag` at tt, ss_cold and ff_hot (pin_lag, settle and
       shape figures); straddle row
   * - E1
     - The output clamps, with their gate a fixed Vgs above the idle level,
       take signal while a pulse pulls an output down: range 1 at 1 pC lost
       13.3, 6.4 and 23.2 fC to clamp1 at tt, ss_cold and ff_hot, and range 4
       at 9 pC 11 to 23 fC, with an ideal splitter.
     - high
     - The clamp replica sits on a narrow follower about 80 mV under the
       idle level. The loss is smaller (7.1, 12.4 and 10.4 fC at the window
       tops, range 4 at 10 ns the worst) but the budget of 2 fC is not met,
       because a clamp that takes nothing under a short pulse cannot hold an
       overloaded output at full scale.
     - signal_theft (pending)
   * - E2
     - At 9 pC the range outputs fall under 0.7 V at 1.71 V: 0.65 to 0.68 V
       at ss_cold and 0.60 to 0.64 V at ss, 1.71 V, 85 C, so the cascodes of
       ranges 0 to 2 leave saturation while range 4 is read.
     - high
     - Int switches and catches of ranges 0 and 1 are twice as wide, which
       brought the outputs to 0.70 to 0.72 V, but the weaker clamps of E1
       leave them at 0.683 to 0.689 V at ss_cold. Linearity of ranges 3 and
       4 there reads 0.16. A floor that acts only on an overloaded range is
       the way on.
     - linearity at ss_cold and the 1.71 V crossings (pending row
       full_scale_headroom)
   * - E3
     - Clamp0 at the idle level passed 40.6, 15.3 and 94.3 nA at tt, ss_cold
       and ff_hot, above 20 nA, because out0 idles 14 to 39 mV below the
       replica's source.
     - medium
     - The clamp replica sits on its own follower under the idle level, and
       a range 0 clamp at the replica's level passes 2.9, 1.3 and 7.1 nA at
       tt, ss_cold and ff_hot (DC runs).
     - idle clamp current at every corner (not yet a bench figure)
   * - E4
     - After an overload the outputs sit 30 to 61 mV below their idle level
       at the slice end, more than the n Ut ln 2 expected, so the next
       capacitor pays 2.85 fC on out0 with the first channel's 82 fF.
     - low
     - Carry sweep on the extracted core is the measure. At ff_hot the sweep
       misses at 0.8 to 1 pC (1.95 %).
     - carry_sweep (pending)
   * - E5
     - Booster loops were opened outside the gain diodes; noise took ideal
       booster bias.
     - medium
     - Opened at the amplifier's gate, 40 uA added: 50.8 to 51.3 deg. Trim
       DAC bias: 1.14 to 1.19 fC.
     - stability, noise
