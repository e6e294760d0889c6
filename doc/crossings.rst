Crossed corners
===============

The locked corners (tt, ss_cold and ff_hot) pair slow devices with low supply
and cold, and fast devices with high supply and hot, with resistors and
capacitors moving the same way. The shortest bench of each block was run once
more at the crossings that the specification's ranges allow, with the core
simulated from its extracted layout and the other blocks as schematics. The
runs are `make crossings` (signoff/extra/crossings.toml) at commit aa96bf0,
after the range outputs were redesigned, outside CI. Every figure in the table
is from that run but the stability row, which comes from `signoff sim
signoff/extra/crossings.toml stability` at all seven crossings after the
stability bench opened the booster loops at the amplifier's gate and added a
loop at 40 uA of signal; in every crossing its worst loop is a booster loop,
at 40 or 186 uA. The limit is the locked row's, or the project's where the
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
     - 0.64
     - 1.41
     - 0.92
     - 0.16
     - 1.06
     - 0.66
     - 0.85
   * - linearity (error_ratio, at most 1)
     - 0.15
     - 0.17
     - 0.17
     - 0.19
     - 0.21
     - 0.26
     - 0.15
   * - linearity (theft_fc, at most 2 fC, pending)
     - 7.6
     - 19.1
     - 15.5
     - 10.2
     - 10.7
     - 9.3
     - 14.3
   * - carry (carry_pct, at most 1.5 %)
     - 0.24
     - 0.31
     - 0.36
     - 0.38
     - 0.72
     - 0.53
     - 0.57
   * - carry (carry_ratio, stretch, at most 1)
     - 0.62
     - 1.05 (missed)
     - 1.18 (missed)
     - 0.36
     - 1.04 (missed)
     - 0.84
     - 0.88
   * - carry (straddle_ratio, at most 1)
     - 0.25
     - 0.21
     - 0.21
     - 0.30
     - 0.32
     - 0.05
     - 0.23
   * - dnl, nominal (dnl_lsb, at most 0.6 LSB)
     - 0.138
     - 0.063
     - 0.009
     - 0.037
     - 0.074
     - 0.009
     - 0.073
   * - range_trip (trip_above_top_worst_mv, at most 5 mV)
     - 2.41
     - 1.95
     - 0.26
     - 0.83
     - 3.01
     - 0.52
     - 2.06
   * - stability (pm_deg, at least 45 deg; run below)
     - 50.1
     - 52.1
     - 52.2
     - 50.9
     - 51.3
     - 50.8
     - 52.0
   * - startup (settle_us, at most 10 us)
     - 5.90
     - 5.98
     - 4.91
     - 5.19
     - 6.99
     - 4.30
     - 6.35

Linearity, carry, straddle, dnl, the range trip, stability and start-up hold
at every crossing. The linearity miss at ss_rc_low (1.013) and the carry miss
at ff_rc_high (1.72 %) of the first crossing run are gone: the linearity bench
now places each range's charges inside its window at the corner, and the range
outputs no longer collapse after an overload (design notes, Range outputs).

The carry sweep misses at three crossings. At ss_1v71_85c (1 pC) and
ff_1v71_85c (0.8 pC) range 0 has just overloaded, and at 1.71 V and 85 C the
catch still leaves its output under its idle level at the slice end (review
row E4). At ss_rc_low the worst is 9 pC, whose next slice reads 1.56 % of it
low, the booster's recovery after a large pulse (datasheet, Error budget).
These stand in signoff/pending with the carry_sweep row.

The short-pulse theft figure misses at every crossing, as at the locked
corners (signal_theft in signoff/pending). Nominal dnl reads 0.138 LSB at
ss_1v89_0c, where it read 0.040 before the window-top copy was made faster,
and 0.009 to 0.074 LSB elsewhere.

tt_1v71_rc_low is the low-MIM full-scale case, and 9 pC stays inside range 4's
window there (linearity holds with its top charge at 9 pC).
