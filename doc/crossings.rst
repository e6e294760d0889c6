Crossed corners
===============

The locked corners (tt, ss_cold and ff_hot) pair slow devices with low supply
and cold, and fast devices with high supply and hot, with resistors and
capacitors moving the same way. The shortest bench of each block was run once
more at the crossings that the specification's ranges allow, with the core
simulated from its extracted layout and the other blocks as schematics. The
runs are `make crossings` (signoff/extra/crossings.toml) at commit 35c7e08
with the core routing of commit 7096ef0, outside CI. Every figure in the table
is from that run. The limit is the locked row's, or the project's where the
specification gives none.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v89_0c
     - ss
     - 1.89 V
     - 0 C
     - typical
   * - ss_1v71_85c
     - ss
     - 1.71 V
     - 85 C
     - typical
   * - ff_1v71_85c
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ff_1v89_0c
     - ff
     - 1.89 V
     - 0 C
     - typical
   * - ss_rc_low
     - ss
     - 1.71 V
     - 0 C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - 85 C
     - high
   * - tt_1v71_rc_low
     - tt
     - 1.71 V
     - 25 C
     - low (the low-MIM full-scale case)

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench (figure, limit)
     - ss_1v89_0c
     - ss_1v71_85c
     - ff_1v71_85c
     - ff_1v89_0c
     - ss_rc_low
     - ff_rc_high
     - tt_1v71_rc_low
   * - split (error_pct, at most 8 %)
     - 1.62
     - 2.47
     - 2.63
     - 1.84
     - 2.17
     - 2.05
     - 2.21
   * - linearity (error_ratio, at most 1)
     - 0.43
     - 0.81
     - 0.66
     - 0.34
     - 1.013 (missed)
     - 0.10
     - 0.98
   * - carry (carry_pct, at most 1.5 %)
     - 0.67
     - 0.86
     - 1.48
     - 1.31
     - 0.07
     - 1.72 (missed)
     - 0.35
   * - dnl, nominal (dnl_lsb, at most 0.6 LSB)
     - 0.040
     - 0.025
     - 0.043
     - 0.042
     - 0.038
     - 0.032
     - 0.045
   * - range_trip (trip_offset_worst_mv)
     - 8.9
     - 7.7
     - 7.7
     - 8.6
     - 9.6
     - 7.4
     - 9.9
   * - stability (pm_deg, at least 45 deg)
     - 63.6
     - 67.9
     - 66.1
     - 61.2
     - 65.6
     - 64.0
     - 66.0
   * - startup (settle_us, at most 10 us)
     - 5.08
     - 5.98
     - 4.58
     - 4.07
     - 6.18
     - 4.07
     - 5.38

Two figures miss. Linearity at ss_rc_low reads 1.013 on range 3, whose drop
at the top of its range reaches 0.619 V with low capacitors, past the window
top where the INT switch starts to leave saturation. Carry at ff_rc_high reads
1.72 %, from the out0 step at overload that the carry_sweep row also shows,
and stands in signoff/pending.

The linearity bench has since placed its charges inside each range's window
at the corner that it runs (design notes, Linearity charges at the corner).
`signoff sim signoff/extra/crossings.toml linearity --corner ss_rc_low` then
reads 0.584, with range 3's top at 0.535 V (extracted core, schematic bank).

Every range comparator decided low below and high above its tap at every
crossing. Carry at ff_1v71_85c (1.48 %) leaves little margin. Carry at
ss_rc_low and linearity at ff_rc_high read far below the other crossings,
which was not investigated further.

The range preamps were cascoded and the window-top copy made faster after that
run (doc/design_notes.rst). range_trip at the seven crossings on the changed
schematic, run one crossing at a time with `signoff sim
signoff/extra/crossings.toml range_trip` outside CI, reads trip_offset_worst_mv
0.51 to 0.93 mV, against 7.4 to 9.9 mV in the table, and trips from -0.52 mV
(ff_rc_high, range 4) to +3.01 mV (ss_rc_low, ranges 0 to 3) of held drop from
the window top.

tt_1v71_rc_low is the low-MIM full-scale case. Range 4 holds 0.468 V at the
top of the linearity sweep, below the 0.570 V window top, so 9 pC stays inside
the window there.
