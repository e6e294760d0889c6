Model parameters
================

The real-number model (model/channel_model.sv) takes its transfer function from
a parameter file that block simulations write at each corner. The model bench
(`model` in signoff/lipsplitcolumn.toml, model/model_bench.py) first searches
the pedestal trim, then runs the blocks at the code that it found and writes
model_parameters.txt into its run folder. The channel bench can call the same
runs at its nominal trim code 16 through `parameters.measure(folder, code=16)`
in model/parameters.py, and `python3 model/parameters.py FOLDER --code N` does
the same from the shell.

Every simulation includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is
the extracted layout wherever signoff has it, and runs on one thread with
`option klu reltol=1e-3` in the front-end runs.

Parameter file
--------------

Each line holds `name index index value`. Drops are in volts below vdd of the
held integrating capacitor, before it shares charge with either sensing path.

================  ============  ====  ============================================
Name              Indices       Unit  Meaning
================  ============  ====  ============================================
gain              range, CapID  V/C   drop per unit of input charge
pedestal          range, CapID  V     drop of an empty slice
output_parasitic  range, 0      F     range output charge paid back per volt of step
output_idle       range, 0      V     drop past which the range output follows
input_carry       range, 0            share of the last slice's charge read again
capacitance       range, 0      F     integrating node, from probe charge over drop
clamp_drop        range, 0      V     deepest drop that the overload clamp allows
range_threshold   range, 0      V     range comparator trip point
flash_threshold   code, 0       V     flash threshold k+1
================  ============  ====  ============================================

The carry into the next slice of a range is

    output_parasitic * max(previous drop - output_idle, 0) / capacitance
    + input_carry * gain * previous slice charge

where the gain is that of the CapID that takes the carry. The second term has
no counterpart in the model's first transfer function. It is needed because
every range reads about 1 % of a pulse's charge back, with the opposite sign,
in the next slice, while range 0's own output step gives the peak of the carry
where range 0 just overloads. Without it the fit misses the carry at 9 pC by
about 40 fC.

Warm start
----------

The reference needs about 4 us to settle at ss_cold from the .ic of
front_end.inc, whose values are tt's. Each corner's block runs therefore start
from one warm start, as the front-end benches do: an idle front end runs 1.2 us,
restarts from the reference voltages at its end (the diode and the mirror from
the diode's mean over the last 0.4 us), runs 0.8 us more and is read the same
way. Only the settled reference is taken from these runs, so they take a reltol
of 5e-2 and a 10 ns step ceiling. The model bench makes the warm start in its
trim search and gives it to the front-end run at the code found; the channel
bench makes its own and starts its channel deck from it too.

Front-end run
-------------

One transient of benches/front_end.inc (core, integrator bank, trim DAC and the
channel's sensing loads) at the trim code gives gain, pedestal, capacitance,
carry and clamp. It starts from the warm start, and the record starts at 0.8 us,
on CapID 0.
Twenty 50 ns pulses through the 10 pF, 50 ohm line follow four empty slices, in
groups of pulse, carry slice, pulse, carry slice and empty slice, so that each
range is inside its window on every CapID once. The ranges come in falling
order, which puts range 0's small signals, the most sensitive to a drifting
pedestal, last.

=====  =======================
Range  Pulse charges (pC)
=====  =======================
0      0.08, 0.15, 0.22, 0.29
1      0.55, 0.70, 0.85, 1.00
2      1.5, 1.8, 2.1, 2.4
3      3.2, 3.8, 4.4, 5.0
4      6.5, 7.3, 8.1, 9.0
=====  =======================

The held drop is read 110 ns after its slice starts. The range comparator's
switch closes at the clock edge, but the INT switch opens about 3 ns later, and
until then the capacitor keeps integrating the output's idle current. With the
switch's charge injection this adds about 16 mV on range 0 and 2 mV on range 3
at the window top at ss_cold. Every comparator sees it, so the drop is read
once the switch is open and the sampled node has settled with the capacitor.
A pulse's signal is its drop less the pedestal of the same CapID, interpolated
between the nearest empty slices, and the carry is read the same way in the
slice after it. The pedestals in the file are those of the last empty slice
of each CapID. The gain of a range is the least-squares slope through zero
of its four window signals against charge, and every CapID of the range gets it.
With one point a CapID, a CapID's own gain can't be told apart from the range's
compression across its window (2 to 3 % at ss_cold), and the four CapIDs are
equal circuits whose pedestals agree within 0.3 mV.

A range that holds its drop within 10 mV over the three largest pulses is
clamped, and a range that never clamps takes the mean of the others, because
every range output has the same clamp device. The carry terms are fitted per
range by least squares over all twenty pulses.

The range switch opens again before the flash connects, and its injection
moves the drop by under 1 mV. The same run fits the drop read at 190 ns
against the held drop on range 0 as a line, whose slope is 1 less
range_share and whose offset is range_share_offset.

Thresholds
----------

The range thresholds come from benches/range_trip.sp, run with KLU and a
bisection stopped at 0.3 mV, as the held drop at the end of its bisection. The
flash thresholds come from benches/dnl.sp with its own brackets of 0.04 LSB.
Brackets of 0.25 LSB saved little time and read as up to 0.24 LSB of DNL,
which the calibrated reconstruction counted as error. That search reads a threshold as the drop held before the
flash connects, so each one is taken back through range 0's line to a held
drop. The range_trip search holds its drop before the range switch closes,
and at the window top the sampled node, precharged there, moves that drop by
about 0.1 mV, so its thresholds are used as they are.

Both decks feed the flash, the range comparators and the tail of the trim DAC's
window-top copy from plain current sinks instead of the trim DAC, because each
one-period test restarts the run and the DAC's reference needs about 1 us to
settle.

Trim search
-----------

The search finds the trim code that puts range 0's pedestal, as the flash reads
it, at the window floor (vdd/6). The flash's reading is the drop of the empty
slice 249 ns after it starts, when the capacitor has shared its charge with both
sensing paths. Bisection over the five trim bits, MSB first, keeps a bit while
the pedestal stays at or below the floor. Of the code found and the next one,
the one nearer the floor is taken, so the search makes five to six runs.

The pedestal takes about 3 us to follow a trim change, so every code has its own
transient from an operating point at that code. The reference, which the trim
does not touch, starts from the warm start in every run, and each run is read on
the slices that start at 0.4 and 0.5 us, in the second rotation of the
capacitors. At code 20 those slices read 0.34 mV (ss_cold) and 0.15 mV (ff_hot)
below the slices at 0.8 and 0.9 us, which read 0.1 to 0.15 mV below those at
1.2 and 1.3 us.

Results
-------

The figures below come from `signoff sim signoff/lipsplitcolumn.toml model
--corner tt,ss_cold,ff_hot -j 1 --samples 0` at commit a824a16, with the
extracted core and the other blocks as schematics. Drops are held drops unless
the flash's reading is named.

==========================================  ======  =======  ======
Figure                                      tt      ss_cold  ff_hot
==========================================  ======  =======  ======
trim code                                   19      21       16
range 0 pedestal, flash's reading (mV)      297.7   283.9    317.7
window floor (mV)                           300.0   285.0    315.0
same, from the parameter run (mV)           297.7   284.2    317.7
gain, range 0 (V/pC)                        0.7655  0.6746   0.8403
split ratio 0/1 of the gains                2.029   2.111    1.961
split ratio 3/4 of the gains                2.077   2.125    2.047
pedestal, range 0 (mV)                      271.0   260.0    287.5
capacitance, range 0 (pF)                   0.584   0.667    0.517
worst carry fit, input-referred (fC)        5.8     6.2      10.7
measured carry peak, range 0 (fC)           25.7    22.3     41.5
clamp drop, range 0 (mV)                    827.8   819.6    832.8
range threshold, ranges 0 to 3 (mV)         611.4   580.0    644.4
first and last flash threshold (mV)         287.5   271.3    306.5
                                            572.3   536.9    598.9
CPU time, trim search (s)                   134     127      137
CPU time, parameter runs (s)                269     305      264
==========================================  ======  =======  ======

Those runs closed the flash brackets at 0.25 LSB. In the CI run of commit
5023e72, with brackets of 0.04 LSB, the trim codes and the figures above the
flash thresholds are the same, the flash reads 0.008, 0.040 and 0.006 LSB of
DNL at tt, ss_cold and ff_hot, and a corner of the model bench took 10 to 11
CPU minutes on the loaded machine. In the CI run of commit c1d986e, with the
warm start and trtol 30 in the flash search, the trim codes are again 19, 21
and 16, the flash reads 0.008, 0.032 and 0.006 LSB of DNL, recon_ratio reads
0.784, 0.837 and 0.818, and a corner of the model bench took about 8 CPU
minutes.

With the held drop read at 110 ns (Front-end run), `signoff sim
signoff/lipsplitcolumn.toml model -j 1` at tt, ss_cold and ff_hot gives trim
codes 20, 22 and 17, a top code of ranges 0 to 3 of 1.00, 1.14 and 0.71
ladder steps, and recon_ratio_ladder_bin and recon_ratio of 0.804, 0.821 and
0.815. The line from the held drop to the flash's connection has a slope of
1.002 and an offset of -0.7 to -1.5 mV.

The split ratios here are ratios of drop per unit charge, so they hold the
capacitance ratio of the two nodes as well as the splitter's. The split row of
the specification is judged by the split bench.

Test inputs
-----------

tests/cases/model_parameters_tt.txt, model_parameters_ss_cold.txt and
model_parameters_ff_hot.txt are the parameter files of that run, copied
unchanged, because the file format has no comment lines. They are test inputs
for the model, not reference results.
