lipsplitcolumn datasheet
========================

lipsplitcolumn digitizes the charge that one detector column delivers in every
100 ns clock period into a floating-point code: a 3-bit exponent (range 0 to 4)
and a 4-bit mantissa. It runs from 1.71 to 1.89 V and from 0 to 85 C on
SKY130 1.8 V devices, with no dead time between periods.

Operation
---------

The input current leaves the chip through `in`. Sixteen identical
common-gate nfet_01v8 units, each with its own cascode, share the current and
feed five range outputs with 8, 4, 2, 1 and 1 units. A common-source booster
senses `in` and drives the unit gates, which holds `in` near 0.45 V at tt.
Two more unit-sized devices, connected as diodes from the unit gates to `in`,
set the booster's loop gain the same way at every corner. They take 2 of 18
shares of the input, so range r takes its unit count over 18.

Each range output integrates onto one of four capacitors, chosen by the CapID.
CapID c integrates in period n, is compared in period n+1, digitized in period
n+2 and reset to vdd in period n+3. The INT switches are common-gate
nfet_01v8_lvt devices. Their gates are driven to an INT rail, which an
amplifier in the bank sets so that a replica switch at range 0's pedestal
current density has its source at 5/9 of vdd. Every range output therefore
idles near 5/9 of vdd at every process and temperature (0.95 V at 1.71 V,
1.05 V at 1.89 V), low enough for a switch to stay saturated with its
capacitor at the window top plus 50 mV and high enough for the cascodes. At
each handover the last switch opens about 0.1 ns before the next one closes,
so no switch charges the capacitor that has just integrated back from its
output.

Each capacitor also has a catch, a short nfet_01v8_lvt from vdd gated with its
own INT switch. When an overload pulls the integrating capacitor down to about
a Vgs under the rail, the catch supplies the splitter current, and the switch
in series keeps the range output within a few tens of mV of its idle level.
The next capacitor then finds its output about where an ordinary slice leaves
it and pays no step back into the next slice. Only the integrating capacitor's
catch is on, so held capacitors are never touched, and at the window top a
catch passes a few nA. A clamp on each range output, biased from a second
replica under the idle level, holds an overloaded output up at full scale.

A range's signal is the drop of its capacitor below vdd. The window is vdd/6
to vdd/3 (0.3 to 0.6 V at 1.8 V). Five range comparators compare the CapID in
its compare period against the window top, and the first range whose drop lies
below it gives the exponent. A two-level transmission-gate mux then takes that
range's capacitor, in the next period, through a unity-gain buffer to fifteen
preamp and StrongARM comparators on a res_high_po ladder, which give the
mantissa. Every sensing node is precharged to the window top before it
connects, so charge sharing pulls a held drop towards the range threshold and
never moves a range boundary. The precharge comes from a buffered copy of the
window top, made in the trim DAC, which also feeds the range comparators'
thresholds, so that neither the charge that the sensing nodes return nor the
range comparators' kickback reaches the ladder. The copy is a 10 uA
five-transistor amplifier in unity gain with 0.5 pF of load capacitance, and
it settles from each precharge and preamp kick within about 15 ns. The range
preamps are cascoded, which keeps the StrongARM kickback off the taps and the
sampled nodes. If range 4 lies above the window, the code is (4, 15).

Range 0's pedestal is set by a switched-capacitor reference whose capacitor
equals an integrating node, so the pedestal does not depend on the MIM corner,
the clock rate or the supply. The 5-bit trim moves the input bias sink from
0.75 to 1.23 times nominal, and code 16 is nominal.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - core
     - blocks/core.sp
     - splitter (blocks/splitter.sp) and booster (blocks/booster.sp), drawn
       by layout/core.tcl
   * - integrator bank
     - blocks/integrator_bank.sp
     - 20 MIM capacitors, reset pfets, INT switches and their drivers, the INT
       rail regulator, catches, clamps
   * - range comparators
     - blocks/range_comparators.sp
     - five preamp and StrongARM comparators with CapID input switches
   * - flash
     - blocks/flash.sp
     - ladder, two-level mux, buffer, fifteen comparators
   * - trim DAC
     - blocks/trim_dac.sp
     - switched-capacitor reference, 5-bit input sink, bias sinks, window-top copy
   * - channel logic
     - rtl/channel_logic.sv
     - phase rings, CapID counter, start-up count, priority encoder, ones
       counter, output registers
   * - channel
     - blocks/channel.sp
     - the top level, with the logic in ngspice's d_cosim

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - in
     - analog
     - charge input; the signal current leaves the chip through it
   * - clk
     - input
     - 10 MHz, 50 % duty, high for the first 50 ns of a period
   * - rst_n
     - input
     - asynchronous reset, active low
   * - trim[4:0]
     - input
     - pedestal trim, 16 is nominal
   * - capid[1:0]
     - output
     - CapID of the result
   * - exponent[2:0], mantissa[3:0]
     - output
     - result of the slice that integrated three periods earlier
   * - valid
     - output
     - high from the 32nd rising edge after reset on

While rst_n is low every capacitor is held at vdd and CapID 3's INT switch
carries the splitter current into its reset device. At the first rising edge
after release CapID 0 takes over at an ordinary INT crossover, so the first
slice starts like every later one.

Timing
------

.. list-table::
   :header-rows: 1

   * - Time in the period
     - Event
   * - rising edge
     - the logic advances the CapID one-hots and registers the range select
       and the result, every switch line straight from a flop; the INT
       switches cross over 2 to 3 ns later
   * - 0 to 50 ns
     - sensing switches closed, comparators in reset
   * - falling edge
     - range and flash comparators fire after about 0.7 ns and their SR
       latches hold; the sensing switches open about 6 ns later
   * - 50 to 100 ns
     - sensing nodes precharged to the copy of the window top

Input timing
------------

A pulse first draws on the line's 10 pF and the node `in`, and the booster
then raises the unit gates until the splitter carries it, so its charge reaches
the range capacitors later than it leaves the line. The table gives the delay
from the centroid of the current through the line's 50 ohm to the centroid of
the signal current into the capacitor that reads the pulse, and the time from
the end of the pulse until that capacitor holds 99 % of what it holds at the
end of the slice. Both fall as the signal current rises, because the units'
transconductance rises with it. The figures come from `make front-end-lag`
(benches/front_end_lag.sp at commit 79c6046, extracted core, other blocks as
schematics), with every pulse starting 2.5 ns after the rising edge.

.. list-table::
   :header-rows: 1

   * - Pulse
     - Range read
     - Lag (ns) at tt, ss_cold, ff_hot
     - 99 % after the pulse's end (ns)
   * - 0.3 pC in 10 ns
     - 0
     - 15.5, 13.7, 18.6
     - 34, 28, 51
   * - 0.2 pC in 50 ns
     - 0
     - 21.7, 20.5, 23.4
     - at least 40, 36, 42
   * - 2 pC in 50 ns
     - 2
     - 10.1, 9.7, 10.9
     - 22, 19, 28
   * - 9 pC in 50 ns
     - 4
     - 5.4, 5.7, 5.5
     - 11, 10, 12

Measured from the source's own centroid, the lag is 2.3 to 7.1 ns longer (for
example 19.4, 16.9 and 24.1 ns for the 10 ns pulse). A 0.2 pC pulse of 50 ns
is still arriving when its slice ends, so its 99 % times are lower bounds.

Almost no charge reaches a capacitor in the first 10 ns of a pulse. The line
and `in` give up the charge at first, range 0's output rises by up to 24 mV
(tt), and range 0's capacitor receives slightly less than its pedestal
current. The share of the
slice's final signal on it 2, 3, 5 and 8 ns after the pulse starts is -0.02,
-0.12, -0.62 and -2.0 % for 0.3 pC in 10 ns and -0.003, -0.02, -0.14 and
-0.51 % for 0.5 pC in 50 ns at tt. At ff_hot it is -0.02, -0.11, -0.57 and
-1.9 %, and -0.004, -0.02, -0.14 and -0.51 %. The dip is deepest about 12 ns
after the start (-3.9 % at tt and -4.2 % at ff_hot for the 10 ns pulse), and
the 10 ns pulse's signal reaches half its final value about 25 ns (tt) and
27 ns (ff_hot) after it starts.

Charge is kept, so a share of a pulse that misses its slice is read in the
next one, and there is no dead time. The clock is aligned so that the
detector's pulses start at the INT crossover, 2 to 3 ns after the rising edge.
A 0.3 pC pulse must then end 28 ns (ss_cold) to 51 ns (ff_hot) before the
next crossover, and 9 pC 10 to 12 ns before it, to leave less than 1 % of its
charge in the next slice. An aligned 50 ns pulse ends 53.5 ns after the edge, and what it leaves in the
next slice is the carry of the carry and carry_sweep rows. The straddle row
bounds the error of a pulse that crosses a boundary: 2 pC centred on the
crossover is read from both slices within 0.32, 0.38 and 0.13 of half a bin
plus 1 % (CI run of c1d986e).

Start-up
--------

The switched-capacitor reference runs from the clock, and it settles within
6.2 us of the supply ramp once the clock runs, at every corner and crossed
corner (startup bench, 2 % of the final bias). valid stays low for a counted start-up of 32 periods after rst_n is
released, and the results before it are to be discarded. The channel needs:

- clk running at 10 MHz from the moment vdd is within 1.71 to 1.89 V;
- rst_n low for at least 3 us after that, so that valid rises at least
  6.2 us after the supply ramp, when the pedestal has settled.

A reset later in operation needs only one clock period of rst_n low, because
the reference keeps running through it. valid then rises again 32 periods
after release.

Transfer function
-----------------

Each integrating node is 0.60 pF (1.20 pF for range 4), of which 0.570 pF
(2 x 0.585 pF) is drawn MIM and the rest is the node's switches and wiring.
The values below are nominal at 1.8 V. The drop that the flash reads is
pulled towards the window top by the 50 fF of the two sensing paths.

.. list-table::
   :header-rows: 1

   * - Range
     - Units
     - Share
     - Capacitance
     - Input span
     - Bin at the input
   * - 0
     - 8
     - 8/18
     - 0.60 pF
     - 0 to 0.44 pC
     - 27 fC
   * - 1
     - 4
     - 4/18
     - 0.60 pF
     - 0.44 to 1.25 pC
     - 55 fC
   * - 2
     - 2
     - 2/18
     - 0.60 pF
     - 1.25 to 2.87 pC
     - 110 fC
   * - 3
     - 1
     - 1/18
     - 0.60 pF
     - 2.87 to 6.11 pC
     - 219 fC
   * - 4
     - 1
     - 1/18
     - 1.20 pF
     - 6.11 to 12.6 pC
     - 422 fC

The nominal transfer function, which the channel bench decodes against, is in
benches/channel_post.py.

Each range comparator trips where the held drop reaches the window top, vdd/3,
within the figures below (`make range-trip`, schematic). They hold through
any signal history, because the window-top copy stands at the same level, to
0.11 mV, at the decision after empty slices and after 9 pC slices (scratch
deck on the block benches' sensing loads with the range latches, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip, ranges 0 to 3
     - Trip, range 4
     - Copy against the window top at the decision
   * - tt
     - +1.6 mV
     - +1.4 mV
     - -0.9 mV
   * - ss_cold
     - +2.8 mV
     - +2.6 mV
     - -2.1 to -2.3 mV
   * - ff_hot
     - -0.1 mV
     - -0.3 mV
     - +1.1 mV

A positive trip is more drop than the window top.

The model (doc/model.rst) carries this transfer function with the gain,
pedestal, carry, clamp and comparator thresholds that block runs measure at
each corner. doc/model_transfer.png shows the code, 16 times the exponent plus
the mantissa, against the input charge at the three corners, from the
reconstruction sweeps of the model bench in the CI run of commit c1d986e.

.. image:: model_transfer.png

Calibration and reconstruction
------------------------------

The trim bits set range 0's pedestal. The trim code is chosen so that an
empty slice, as the flash reads it, lies at the window floor (vdd/6). The
model bench finds it by bisection over the five bits, simulating the trim DAC
with the core at each candidate code, and takes codes 19, 21 and 16 at tt,
ss_cold and ff_hot (CI run of c1d986e, extracted core).

Each range r and CapID c is calibrated with two injected charges, the least
charges whose codes reach mantissa 4 and mantissa 14 of that range. They give
a gain G[r][c] in codes per coulomb and a pedestal P[r][c] in codes, and a
code (r, m) is reconstructed as

.. code-block:: text

   Q = (m + 0.5 - P[r][c]) / G[r][c]

The bin of a code is 1/G[r][c] in charge. The top code of ranges 0 to 3 ends
where the range comparator hands the charge to the next range, not at a
ladder tap. The calibration also finds the least charge that reaches
mantissa 15 and the charge at which the next range takes over, and the top
code is reconstructed to the middle of the two, with their difference as its
bin. The model figures of this section come from the CI run of c1d986e, in
which the range comparators tripped 11 to 20 mV of held drop above the window
top and that code was 1.9 to 2.3 ladder steps wide. The comparators now trip
within 3 mV of it (Transfer function), and the top code is 1.00, 1.14 and 0.71
steps wide at tt, ss_cold and ff_hot (model bench at each corner, extracted
core, schematic blocks). At ff_hot it is narrower because the flash's own
thresholds sit 5 to 8 mV high there.

The calibration and a reconstruction sweep of 310 charges from 20 fC to 9 pC
(2 % steps, each pulse after an empty slice, over every CapID) run through
the model with the parameters of the block runs at each corner
(doc/model.rst, doc/model_parameters.rst). recon_ratio is the worst error over
max(half the code's bin + 1 % of the charge, one range 0 bin).

.. image:: reconstruction_error.png

Performance
-----------

The table gives every row of the specification and of the project's own
configuration at every corner it is judged at, with the worst figure over the
mismatch samples where a row has them. It is generated by
doc/performance_table.py (`make datasheet`) from the CI run of commit c1d986e
on a clean clone, in which both configurations ended SIGNOFF PASS. The
channel configuration simulates the core's extracted netlist (capacitance
only) wherever a bench places the core, and the other blocks as schematics
with estimated wire loads. Stretch rows gate nothing. carry_sweep is a
stretch row of the project and is listed in signoff/pending with its attempts.
The channel bench, which gives power, capid_pedestal, function_typical,
function_corners and model_agreement, runs the logic built with a start-up
count of 8 periods in place of 32, so that its sequence starts 2.4 us sooner;
the count of 32 is checked by the logic testbench and by the power-up run
(`make power-up`).

The table's stability and noise rows come from benches that have since
changed. The stability bench now opens each booster loop at the amplifier's
gate, with the gain diodes and the units inside the loop, at 0, 40 and 186 uA
of signal, and the noise bench takes its bias from the trim DAC's mirror.
`signoff sim` of those benches on b6d108d gives a worst phase margin of 50.8,
51.3 and 50.8 deg at tt, ss_cold and ff_hot, each in a booster loop at 40 or
186 uA (schematic splitter and booster, loops opened), and noise of 1.15, 1.14
and 1.19 fC (extracted core, other blocks schematic).

.. include:: performance.rst

The planted faults were caught in the same run: capid_label by logic_bench
(397 failures), reference_compensation by stability (22.6 deg at tt) and
range4_capacitor, which draws range 4 with one MIM unit a CapID and so moves
its gain and capacitance in the model, by linearity (6.57 at ff_hot), and in
the core configuration split_unit_length and core_drain_range by LVS.
ladder_section, which draws the flash ladder's section between taps t7 and t8
two units long, so that code 7 is two steps wide, moves the model's flash
thresholds and is caught by the reconstruction row. It came after that CI run
and was checked with `signoff sim signoff/lipsplitcolumn.toml model --corner
tt` on a patched copy of commit 79c6046 (extracted core): recon_ratio 1.397,
with flash_dnl_lsb 0.695, against 0.784 and 0.008 unpatched.

Error budget
------------

The calibrated reconstruction may miss by half a bin plus 1 % of the charge,
or by one range 0 bin where that is larger. At the top of a range a bin is
about 4 % of the charge, so the allowance there is about 3 % of the charge, or
0.75 of a step, and that is where the terms below are weighed. The figures
come from the CI run of commit c1d986e.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure
     - After calibration
     - Share of the allowance
   * - quantization
     - half a step
     - stays
     - 0.67
   * - split ratio
     - 1.86 to 2.08 % from 2, 4.39 % worst of 60 mismatch samples (split
       rows, extracted core)
     - taken out by the gain constant of each range and CapID
     - 0
   * - gain and its curvature
     - gain over a range's window varies by 0.24 to 3.7 % (model bench);
       linearity 0.50, 0.63 and 0.78 of max(1 %, 15 fC) (transistors)
     - the gain is taken out; the curvature stays on the transistors, and the
       model is linear within a range
     - up to 0.26 (0.78 % of the charge)
   * - pedestal and trim
     - trim codes 19, 21 and 16 leave the empty slice 2.7, 1.2 and 2.3 mV
       from the floor (0.06 to 0.14 step); CapID pedestals within 0.06 LSB
     - taken out by the pedestal constant of each range and CapID
     - 0
   * - carry
     - 0.78, 0.86 and 1.47 % of a 2 pC pulse; up to 3.63 times max(1.5 %,
       7 fC) where range 0 just overloads at ff_hot (carry_sweep)
     - not corrected; the sweep's pulses follow empty slices
     - 0.43 for 2 pC at ff_hot; 1.2 for 0.7 pC at ff_hot
   * - carry after a large pulse
     - the slice after 9 pC reads 0.72 to 1.07 % of it low on range 4, which
       stays in its window, and 51 to 68 fC (0.56 to 0.76 %) low on range 0
       (`make front-end-lag` on b6d108d, extracted core, at tt, ss_cold and
       ff_hot); the model's input_carry is -0.66 to -1.15 % over the ranges
       and corners
     - not corrected; the sweep's pulses follow empty slices
     - 1.9 to 2.6 for a pulse read on range 0 right after 9 pC; 0.24 to 0.36
       on range 4
   * - noise
     - 1.14 to 1.19 fC rms (.noise estimate with the trim DAC's bias sinks,
       signoff sim on b6d108d)
     - stays
     - 0.13 to 0.14 (3 sigma against one range 0 bin of 26 fC)
   * - DNL
     - 0.006 to 0.032 LSB nominal (model bench's threshold runs); 0.17 to
       0.29 LSB over 10 mismatch samples at tt (dnl row)
     - stays
     - 0.04 nominal; 0.39 for the worst sample
   * - comparator thresholds
     - the range comparators trip 1.6, 2.8 and -0.1 mV of held drop from the
       window top at tt, ss_cold and ff_hot (range_trip, schematic); in the
       CI run of c1d986e they tripped 11 to 20 mV above it, and the top code
       of ranges 0 to 3 was 2.0 to 2.3 steps wide
     - the top code is calibrated by its own edges
     - inside its own bin; with a step as its bin, 1.14 to 1.34 in the CI run
       of c1d986e and 0.80 to 0.82 in the model bench runs of the range-output
       redesign (reconstruction_ladder_bin row)
   * - calibration residual
     - recon_ratio 0.78, 0.84 and 0.82 at tt, ss_cold and ff_hot (model)
     - the model's total over the sweep
     - 0.78 to 0.84

The model's recon_ratio holds quantization, the measured thresholds and the
top codes together. The curvature of the gain, the carry of pulses in a
stream, noise and mismatch DNL lie outside the model's sweep and add to it on
a real chip.

A pulse right after a large one reads low by about 1 % of the large pulse's
charge, on every range alike. At the end of a large pulse the booster drives
the unit gate bus vg below its rest level, 25 to 39 mV below it at the start
of the next slice, with the cascode bias 40 to 69 mV above its own, and both
take about 50 ns to return. The charge that the units' gates and drains take
up meanwhile is drawn from `in` by the input sink in place of range current.
The sink's current does not move (3.56 uA at tt in a scratch copy of the
deck with a probe on the sink), and `in` is back within 0.13 to 0.78 mV of
rest by then. A small pulse right after 9 pC therefore reads 51 to 68 fC
low on range 0 (`make front-end-lag` on b6d108d at tt, ss_cold and ff_hot),
1.9 to 2.6 range 0 bins, against one bin allowed. The model carries
the term as input_carry, so a reconstruction that knows the previous slice's
charge can take most of it out. The one in this datasheet does not. Near the overload of range 0 the carry alone exceeds the
allowance at ff_hot, which is the missed carry_sweep row. doc/dnl.png shows
the DNL of every code over the ten mismatch samples, and
doc/reconstruction_error.png the ratio of error to allowance over the sweep at
the three corners.

.. image:: dnl.png


Layout
------

The core is drawn by layout/core.tcl from the kit's device generators and
measures 93.3 by 38.4 um. The sixteen splitter units and the booster's two
gain diodes form a common-centroid array of three rows of six, each unit with
its cascode beside it, inside a ring of dummies whose terminals are tied to
vss. Every group is symmetric about the array centre. Range 0 takes the outer
columns of the top and bottom rows, and ranges 3 and 4 sit on either side of
the centre. Range 0's output rises from each cascode drain to metal4 and runs
over the array to its port at the top edge, which keeps the wiring on out0 at
about 19 fF, because every femtofarad there adds to the carry. The booster
sits to the right of the array. doc/core_layout.png, drawn by
doc/plot_layout.py (`make layout-plot`), shows it.

Every bench of the channel configuration simulates the core's extracted
netlist (capacitance only). The other blocks are simulated as schematics with
estimated wire loads.

.. image:: core_layout.png
