Real-number model
=================

model/channel_model.sv stands in for the analog channel around
rtl/channel_logic.sv in Icarus. It keeps the held drop of every range and
CapID, and answers the logic's compare and digitize phases with the range
comparator outputs (`above`) and the flash thermometer (`therm`). It serves
the self-checking logic testbench, the calibration and reconstruction sweep,
and the comparison with the transistors' codes.

Transfer function
-----------------

At the end of each slice the integrating CapID c takes, on every range r, the
held drop (volts below vdd)

.. code-block:: text

   held = pedestal[r][c] + gain[r][c] * Q + carry + reread
   carry = output_parasitic[r] * max(previous - output_idle[r], 0) / capacitance[r]
   reread = input_carry[r] * gain[r][c] * previous_charge
   held = min(held, clamp_drop[r])

where Q is the slice's input charge, `previous` is the held drop of the same
range in the slice before and `previous_charge` is that slice's charge. The
carry is the charge that the next capacitor pays back when the range output
has followed an overloaded capacitor below its idle level. The reread is the
share of the last slice's charge that the input line and the splitter give to
the next slice, about -0.7 to -1.2 % in the block runs of every corner.

In the compare period the range is above the window when
`held > range_threshold[r]`, and the logic takes the first range that is not.
In the digitize period the flash reads the selected range after the sensing
paths, precharged to the window top, have shared with it:

.. code-block:: text

   seen = held + sensing_capacitance[r] / (capacitance[r] + sensing_capacitance[r])
                 * (range_threshold[r] - held)
   therm[k] = seen > flash_threshold[k]

The sharing never moves a range decision, because it pulls the drop towards
the range threshold.

Parameters
----------

The model reads its parameters with its task `load(path)`, from lines of
`name index index value`. A file need not hold every entry, and the model's
own nominal values stand for the rest. Its task `save(path)` writes every
entry in use in the same format. Every entry belongs to one block simulation
at one corner, after the pedestal trim.

.. list-table::
   :header-rows: 1

   * - Name
     - Indices
     - Unit
     - Nominal at 1.8 V
   * - gain
     - range 0-4, CapID 0-3
     - V/C
     - share / 0.60 pF (1.20 pF for range 4), 0.741 V/pC on range 0
   * - pedestal
     - range 0-4, CapID 0-3
     - V
     - 0.275 V on range 0, halved on each range up to 3, 0.0172 V on range 4
   * - output_parasitic
     - range, 0
     - F
     - 15 fF
   * - output_idle
     - range, 0
     - V
     - 0.45
   * - input_carry
     - range, 0
     - 1
     - 0
   * - capacitance
     - range, 0
     - F
     - 0.60 pF, 1.20 pF on range 4
   * - clamp_drop
     - range, 0
     - V
     - 1.0
   * - sensing_capacitance
     - range, 0
     - F
     - 50 fF
   * - range_threshold
     - range, 0
     - V
     - vdd/3
   * - flash_threshold
     - 0-14, 0
     - V
     - vdd/6 + (k + 1) vdd/96

The block runs of the model bench (doc/model_parameters.rst) give
thresholds as held drops and write a sensing_capacitance of 0.

The nominal range 0 pedestal puts the seen drop with no signal at the window
floor (vdd/6), which is what the trim aims at. These values give the same
codes as the nominal transfer function of benches/channel_post.py. The test
inputs are in tests/cases:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - model_nominal.txt
     - every nominal entry, as `save` writes it
   * - model_range2_gain_high.txt
     - nominal, with range 2's gain 10 % high on every CapID
   * - model_range3_gain_high.txt
     - nominal, with range 3's gain 10 % high on every CapID
   * - model_without_carry.txt
     - no output parasitic, for the logic testbench

Model run
---------

model/model_run.sv runs channel_logic with the model the way the channel deck
runs the transistors. The clock rises at 0 and every 100 ns, rst_n is released
at 0.25 us, and slice 0 starts on CapID 0 at the edge STARTUP_PERIODS - 1
periods in, once the counted start-up is over. The Makefile builds the run, as
it builds the channel bench's logic, with a start-up count of 8 periods
(BENCH_STARTUP), so slice 0 starts at 0.7 us; the logic's own count of 32
periods is the logic testbench's and the power-up run's. Each slice's charge is injected 2 ns after its edge,
and its code is read in the middle of the period three edges later. Slice k of
a charge list is therefore slice k of the channel bench's main sequence. With
+calibrate the calibration runs first, and the list then starts at the next
slice on CapID 0.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - +parameters=FILE
     - parameter file, required
   * - +charges=FILE
     - one slice charge in coulombs per line
   * - +table=FILE
     - slice table of the charge list
   * - +effective=FILE
     - every parameter in use, as `save` writes it
   * - +calibrate
     - code transitions of every range and CapID

The run prints `slice k charge capid exponent mantissa valid` for every slice
of the list. The slice table, which the channel bench's codes are also put in,
holds one line per slice:

.. code-block:: text

   index capid exponent mantissa valid

with integers only. Blank lines and lines that start with `#` are skipped.

Calibration
-----------

Two charges per range and CapID give a gain constant and a pedestal constant
in code units, so that the continuous code is `pedestal + gain * Q`. The model
has no noise, so the code of a fixed charge carries up to one LSB of
quantization, and two fixed charges would give constants with errors of
several percent. The model run therefore searches, by bisection from 0 to
20 pC over 30 steps, for the least charge whose code reaches mantissa 4 of the
range, and then mantissa 14. Those two charges are the calibration charges,
and the codes on either side of each must be (r, 3) and (r, 4), or (r, 13) and
(r, 14), or the calibration fails. Every probe follows an empty slice.

Mantissa 4 is used rather than a lower code because ranges 1 to 4 take over
near mantissa 1 only when the split ratio is exactly 2. A range whose gain is
8 % high against the range below (the split limit) takes over at mantissa 2.4,
and mantissa 4 stays inside the range up to about 15 %. Mantissa 14 is
reached 37 mV below the window top, which leaves room for the range
comparators' offsets.

A code (r, m) reconstructs to `(m + 0.5 - pedestal) / gain`, and the bin of
range r is `1 / gain`.

The top code of ranges 0 to 3 is ended by the range comparator, not by the
ladder, and the range comparators trip 11 to 20 mV of held drop above the
ladder's window top in the block runs of the three corners, so that code is
1.9 to 2.3 ladder steps wide. The same search therefore finds, for each of
these ranges and CapIDs, the least charge that reaches mantissa 15 and the
least charge that the next range takes. Code (r, 15) reconstructs to the
middle of those two charges, and its bin is their difference.

Reconstruction sweep
--------------------

`make reconstruction` runs the calibration and a sweep in one Icarus run
through model/reconstruction.py. The sweep holds 310 charges in equal ratios
from 20 fC to 9 pC (steps of 1.997 %). Each pulse lies between two empty
slices, so the pulses fall on CapIDs 1, 0, 3 and 2 in turn. The figure is

.. code-block:: text

   recon_ratio = max |reconstructed - Q| / max(bin(r) / 2 + 0.01 Q, bin(0))

over the pulses, where r is the range that the pulse chose and both bins are
those of the pulse's CapID. bin(r) is the bin of the code that the pulse
read, so the top code of ranges 0 to 3 counts its calibrated width. The script
also prints recon_ratio_ladder_bin, the same ratio with the ladder step as
the bin of every code, which the top codes' width sets above 1. The script prints the constants of every range
and CapID, the worst pulse and the CPU seconds of the run.

Agreement with the transistors
------------------------------

model/agreement.py compares the slice tables of the model and of the
transistors over the main sequence. Both codes of a slice are decoded with the
parameter file to the charge at the centre of their bins, with no carry. A
pulse disagrees when

- either code is not valid, or its exponent is above 4;
- the decoded charges differ by more than one bin of the coarser range of the
  two (one flash step over the gain, on the pulse's CapID); or
- the ranges differ and the pulse's charge lies more than that bin away from
  every range boundary, the charge at which the drop of range 0 to 3 reaches
  its range threshold.

The tables must hold the same slices with the same CapIDs, or the comparison
fails. `model_disagree` counts the pulses that disagree, and each is printed.
`make agreement` takes the transistors' codes from the slice lines of the last
`make channel` run (CHANNEL_LOG names another log) and the model's from
`make model-run`, with the parameters that the model run used.

Results
-------

All figures are from the model. The transistors' codes are those of the
channel bench at tt (`signoff sim signoff/lipsplitcolumn.toml channel --corner
tt`, extracted core with the other blocks as schematics), whose slice lines are
tests/cases/channel_tt_post.log. The model runs are `make reconstruction` and
`make agreement CHANNEL_LOG=tests/cases/channel_tt_post.log`, each with the
parameter file named.

.. list-table::
   :header-rows: 1

   * - Parameter file
     - recon_ratio
     - Worst pulse
     - model_disagree
   * - model_nominal.txt
     - 0.804
     - 482 fC, range 1
     - 0
   * - model_range2_gain_high.txt
     - 0.804
     - 482 fC, range 1
     - 0
   * - model_range3_gain_high.txt
     - 1.69
     - 5.60 pC, range 4
     - 2

With nominal parameters the model and the transistors give the same code for
14 of the 16 slices, and 3.2 and 9 pC differ by one code. A noiseless model
reads at most half a bin from the centre of its bin, so the ratio cannot
exceed about 0.86 (range 1 at 0.44 pC) once the calibration is exact.

With range 3's gain 10 % high, range 3 leaves the window at 5.55 pC, where
range 4 still lies 0.68 LSB below the window floor. Every charge from 5.55 to
6.26 pC then reads code (4, 0), which reconstructs to 6.05 pC, and those below
5.78 pC miss the limit. The same gain moves the 4.8 pC pulse of the main
sequence by two codes and the 6 pC pulse into range 4. With
range 2's gain 10 % high, range 3 still starts above its floor, and the two
pulses on range 2 (1.5 and 2 pC) move by one code each, which the agreement
row allows.

A calibration and sweep run takes 3.4 to 5.2 CPU seconds in Icarus, and 4 to
6 s with its Python driver, on a machine shared with other runs.
