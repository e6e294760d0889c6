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
nfet_01v8_lvt devices with their gates driven to vdd. At each handover the next
switch closes about 0.3 ns before the last one opens, so the slice current
always has a capacitor to flow into.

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
range comparators' kickback reaches the ladder. If range 4 lies above the
window, the code is (4, 15).

Range 0's pedestal is set by a switched-capacitor reference whose capacitor
equals an integrating node, so the pedestal does not depend on the MIM corner,
the clock rate or the supply. The 5-bit trim moves the input bias sink from
0.75 to 1.23 times nominal, and code 16 is nominal.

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
     - 20 MIM capacitors, reset pfets, INT switches and their drivers, clamps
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
