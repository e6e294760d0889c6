# lipsplitcolumn

lipsplitcolumn is a dead-timeless floating-point charge digitizer for one column
of an integrating X-ray imaging chip, built on SKY130 with 1.8 V devices only.
It digitizes the charge that arrives in every 100 ns clock period, from about
20 fC to 9 pC, into a 3-bit exponent (range 0 to 4) and a 4-bit mantissa. It
uses the charge integrator and encoder (QIE) technique: a common-gate current
splitter divides the input into five binary-weighted ranges, and four capacitor
sets, counted by the CapID, take turns so that one integrates while the others
are compared, digitized and reset.

```
            vdd ──┬──────────── integrator bank (20 MIM, reset, INT switches on a rail, catches, clamps)
                  │                  │ cap<r><c>              │ cap<r><c>
 line 10 pF ─50Ω─ in ─ core ── out0..out4 ─┘      range comparators (5)    flash mux ─ buffer ─ 15 comparators
                  │   (splitter 8,4,2,1,1 + cascodes     │ above[4:0]                 │ therm[14:0]
                  │    + booster)                        └────── channel logic (SystemVerilog) ─────┘
              trim DAC (switched-capacitor reference, 5-bit trim, bias sinks) ◄── trim[4:0]
                                                              capid, exponent, mantissa, valid
```

## Results

The range outputs were redesigned after the last full CI record: the INT gates run from a regulated rail, each capacitor has a catch gated with its own INT switch, the handover is break-before-make, and the trim DAC's window-top copy and the range preamps were changed so that the range comparators trip at the window top. The figures below come from `signoff sim` runs of single benches at the three locked corners on the commits from 1b8bbe1 to b95f7a7 (extracted core, other blocks schematic; the model rows from the real-number model with parameters from block runs at the same corner); the carry, linearity, model and channel figures are from aa96bf0 and 73529b2, whose bank is the final one, the start-up figures from 1b8bbe1 and 8e37b07, before the last changes to the switches and clamps, and the stability and noise figures from b6d108d, where the stability bench opens the booster loops at the amplifier's gate and the noise bench takes its bias from the trim DAC's mirror. The corners are tt (1.8 V, 25 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| split_ratio (split.error_pct), extracted core | at most 8 % | 0.73 | 1.03 | | met (b95f7a7) |
| split_ratio_mismatch, 20 samples, extracted core | at most 8 % | worst 4.48 | worst 4.80 | | met (b95f7a7) |
| linearity (linearity.error_ratio) | at most 1 | 0.17 | 0.16 | 0.18 | met |
| carry (carry.carry_pct), 2 pC | at most 1.5 % | 0.18 | 0.03 | 0.21 | met |
| carry_handover (project row, same figure) | at most 1.2 % | 0.18 | 0.03 | 0.21 | met |
| carry_stretch, stretch | at most 0.5 % | 0.18 | 0.03 | 0.21 | met at 2 pC; missed after larger pulses (carry_sweep, and 0.72 to 1.07 % after 9 pC, make front-end-lag on b6d108d) |
| carry_sweep (project row, carry.carry_ratio), stretch | at most 1 | 0.45 | 0.55 | 1.08 | missed at ff_hot, pending |
| straddle (project row) | at most 1 | 0.27 | 0.31 | 0.14 | met |
| signal_theft (project row, linearity.theft_fc) | at most 2 fC | 7.1 | 12.4 | 10.4 | missed, pending |
| range_threshold (project row, range_trip) | at most 5 mV | 1.62 | 2.80 | 0.29 | met |
| noise (.noise estimate, bias from the trim DAC's mirror; extracted core, other blocks schematic) | at most 5 fC | 1.15 | 1.14 | 1.19 | met (signoff sim on b6d108d) |
| reconstruction (model.recon_ratio), model | at most 1 | 0.82 | 0.85 | 0.80 | met |
| reconstruction_ladder_bin (project row), model | at most 1 | 0.82 | 0.85 | 0.80 | met |
| power and power_budget, whole channel, over the main sequence (1.45 pC a slice on average: 27.6 pC in the 19 periods measured); the input charge adds vdd times the mean input current | at most 0.9 and 0.88 mW | 0.877 | | | met at tt, the only corner specified |
| function_typical, function_corners, model_agreement, whole channel at tt | 0 | 0, 0, 0 | | | met at tt in that run |
| capid_pedestal, stretch | at most 0.25 LSB | 0.049 | | | met |
| stability (worst loop, a booster loop opened at the amplifier's gate; the int rail loop; schematic) | at least 45 deg | 50.8 (92.0) | 51.3 (95.9) | 50.8 (90.8) | met (signoff sim on b6d108d) |
| startup (settle_us, with the int rail) | at most 10 us | 5.42 | 5.98 | 5.66 | met |

A `.ci/run` on a clean clone of b95f7a7, with an empty HOME and nothing else running, ended SIGNOFF PASS on signoff/core.toml and SIGNOFF OPEN on signoff/lipsplitcolumn.toml: 23 of 24 spec items passed at every corner, the only open one being signal_theft, which stands in signoff/pending, and all six planted faults were caught (four in the channel configuration, two in the core's). It printed 143.1 CPU minutes (28 minutes on 8 cores). The clean-clone runs of 660a35b and 3a6fa0e before it each lost one split mismatch sample to ngspice's transient operating point, which b95f7a7 mends (design notes, Operating point under the signoff compatibility mode). The datasheet's performance table (doc/performance.rst) and the plots doc/model_transfer.png, doc/reconstruction_error.png and doc/dnl.png still come from the CI run of c1d986e, before the redesign, because doc/performance_table.py does not yet know the new project rows.

The crossed corners are in doc/crossings.rst (make crossings on aa96bf0). Linearity, carry, straddle, dnl, the range trip, stability and start-up hold at all seven. The carry sweep misses at three of them and the short-pulse theft at every one; both stand in signoff/pending.

Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons: carry_sweep at ff_hot and three crossings (a front-end tail after small pulses at ff_hot, and the step that the catch still leaves at 1.71 V and 85 C), signal_theft (the output clamps take signal while a short pulse pulls their outputs down, and the top charges of ranges 2 to 4 in 10 ns draw up to 900 uA, beyond the 186 uA of a full-scale pulse), and full_scale_headroom (outputs 0.683 to 0.689 V at 9 pC at ss_cold against 0.7 V). CI prints that list.

The datasheet (doc/datasheet.rst) describes the design, its ports, timing, input timing, start-up, transfer function and calibration, its performance and the error budget, doc/model.rst the real-number model, doc/design_review.rst the reviews of the plan, of the channel and of the range outputs, and doc/design_notes.rst the failures met in design. doc/channel_transfer.png, drawn by doc/plot_channel.py (`make plots`) from `make channel`, shows the main sequence at tt on an earlier schematic. doc/core_layout.png, drawn by doc/plot_layout.py (`make layout-plot`), shows the drawn core.

## Use

Two commands do all the set-up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make channel` | runs the main sequence through the whole channel at the typical corner and prints each slice's charge and code (`CORNER=ss_cold` or `ff_hot` for the others); it fails only when the simulation did not run, and the rows that it judges are printed above the slice table |
| `make test` | runs the unit tests, then `signoff run` on every configuration in signoff/ |

These targets run outside CI and their results are recorded in doc/:

| Command | What it does |
|---|---|
| `make layout` | draws the core with layout/core.tcl into build/layout/core.gds |
| `make layout-plot` | redraws doc/core_layout.png from that layout |
| `make crossings` | runs the shortest bench of every block at the crossed corners of signoff/extra/crossings.toml (doc/crossings.rst) |
| `make power-up` | runs the whole channel from a supply ramp |
| `make range-trip` | runs the range comparator trip points at the three locked corners |
| `make logic-bench` | runs the self-checking logic testbench in Icarus |
| `make model-run` | runs the main sequence through the logic and the real-number model, and writes its slice table (`PARAMETERS=` names the parameter file) |
| `make datasheet` | after `make test`, writes doc/performance.rst and the datasheet's plots from its results (`RUN=` names the run) |
| `make reconstruction` | calibrates the model with two charges per range and CapID, runs the reconstruction sweep and prints recon_ratio |
| `make agreement` | compares the model's codes with those of the last `make channel` run and prints model_disagree |

.ci/run prints the pending list and the CPU minutes of the whole run at its end.

The project needs these tools on the path: `signoff` (the sign-off command, version 1.6c or later), ngspice 45 with its XSPICE code models and the d_cosim Icarus interface, Icarus Verilog 13, Magic and netgen with the kit's setup, KLayout with its Python module in `$PYTHON_EXE`, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenSTA, the SKY130 PDK in `$PDK_ROOT`, and Python 3 with NumPy. `signoff` prints its verdict on the last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and nothing is released while it does.

## Files

| Path | Contents |
|---|---|
| blocks/ | one SPICE subcircuit per block, and channel.sp, the top level |
| layout/core.tcl | Magic script that draws the core from the kit's device generators |
| rtl/channel_logic.sv | phase rings, CapID counter, start-up count, priority encoder, thermometer decoder, output registers |
| rtl/channel_cosim.sv | the vector wrapper that ngspice's d_cosim binds |
| model/channel_model.sv | real-number model of the analog channel |
| model/model_run.sv | the logic and the model over a charge list, with the calibration search |
| model/reconstruction.py, model/agreement.py | calibration and reconstruction sweep, and the comparison of model and transistor codes |
| model/parameters.py, model/trim.py, model/model_bench.py | the model's parameters from block runs, the pedestal trim search and the model bench that runs both (doc/model_parameters.rst) |
| benches/ | ngspice testbenches and their post-processing |
| flow/ | the stock OpenROAD flow for the logic, its slack check and the count of switch lines not driven straight from a flop |
| signoff/ | the channel and core configurations, the locked limits and the pending list; signoff/extra/crossings.toml holds the crossed corners and the power-up run, outside CI |
| tests/ | unit tests of the post-processing, the logic testbench, planted faults and test inputs |
| doc/ | datasheet, design review, design notes, crossed corners and plots with their scripts |
