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

The figures below come from one `.ci/run` (that is, `make test`) on a clean clone of commit c1d986e, at the three locked corners: tt (1.8 V, 25 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). Both configurations ended SIGNOFF PASS, and the run printed 169.6 CPU minutes (31 minutes on 8 cores). Two later clean-clone runs, of ad467f8 and 5b94487, gave the same figures and printed 179.4 and 186.5 CPU minutes, so the aim of 180 is not met reliably and stands in signoff/pending. The core (splitter, cascodes and booster) is drawn by layout/core.tcl, and every bench that holds it simulates its extracted netlist. The other blocks are schematics with estimated wire loads. The model rows come from the real-number model with parameters that block runs give at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| split_ratio (split.error_pct), extracted core | at most 8 % | 1.95 | 2.08 | 1.86 | met |
| split_ratio_mismatch, 20 samples a corner, extracted core | at most 8 % | worst 4.13 | worst 4.39 | worst 3.84 | met |
| split_ratio_extracted (signoff/core.toml), extracted core alone | at most 8 % | 1.95 | 2.08 | 1.86 | met, with DRC and LVS clean |
| linearity (linearity.error_ratio), extracted core | at most 1 | 0.50 | 0.63 | 0.78 | met |
| carry (carry.carry_pct), extracted core | at most 1.5 % | 0.78 | 0.86 | 1.47 | met, small margin at ff_hot |
| noise (noise.enc_fc, .noise estimate), extracted core | at most 5 fC | 0.87 | 0.86 | 0.89 | met |
| dnl, 10 samples at tt (dnl.dnl_lsb), flash schematic | at most 0.6 LSB | 0.17 to 0.29 | | | met |
| reconstruction (model.recon_ratio), model | at most 1 | 0.78 | 0.84 | 0.82 | met |
| power (channel.power_mw), whole channel, extracted core | at most 0.9 mW | 0.86 | (0.78) | (1.02) | met at tt, the only corner specified |
| function_typical (channel.code_errors), whole channel, extracted core | 0 | 0 | (5) | (5) | met at tt, the only corner required |
| function_corners (channel.function_errors), whole channel, extracted core | 0 | 0 | 0 | 0 | met |
| model_agreement (channel.model_disagree), whole channel with extracted core, and model | 0 | 0 | 0 | 0 | met |
| stability (stability.pm_deg, worst loop), schematics with the loops opened | at least 45 deg | 64.9 | 66.0 | 64.0 | met |
| startup (startup.settle_us), trim DAC schematic | at most 10 us | 4.88 | 5.97 | 4.28 | met |
| capid_pedestal, stretch, whole channel, extracted core | at most 0.25 LSB | 0.045 | 0.030 | 0.059 | met, gates nothing |
| carry_stretch, stretch, extracted core | at most 0.5 % | 0.78 | 0.86 | 1.47 | missed, gates nothing |
| carry_sweep (project row, carry.carry_ratio), stretch, extracted core | at most 1 | 1.85 | 1.43 | 3.63 | missed, pending |
| straddle (project row, carry.straddle_ratio), extracted core | at most 1 | 0.32 | 0.38 | 0.13 | met |
| logic_bench, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| flow_routing, flow_slack (sky130hd, 5 % derate) | 0, at least 0 ns | 0 violations, 0.059 ns | | | met |
| switch_drivers (project row, flow.decoded_switch_lines) | 0 | 0 | | | met |

Figures in parentheses belong to corners that the row does not judge. The uncalibrated codes at ss_cold and ff_hot move with the MIM corner by about 15 %. The planted faults were all caught in the same run: capid_label by logic_bench (397 failures), reference_compensation by stability (22.6 deg at tt), range4_capacitor by linearity (6.57 at ff_hot), and split_unit_length and core_drain_range by LVS. ladder_section, added after that run, draws one flash ladder section two units long and is caught by the reconstruction row (recon_ratio 1.397 against 0.784 at tt, model bench on a patched copy of 79c6046, extracted core). The channel bench runs the logic built with a start-up count of 8 periods in place of 32, so that its sequence starts 2.4 us sooner; the count of 32 is checked by the logic testbench and by the power-up run. The datasheet's performance table (doc/performance.rst, made by `make datasheet`) holds every row at every corner with its margin, and the datasheet gives the error budget.

The calibrated reconstruction counts the calibrated width of each code as its bin. The top code of ranges 0 to 3 is 2.0 to 2.3 ladder steps wide, because the range comparators trip 11 to 20 mV above the window top, and with a ladder step as the bin of every code the sweep reads 1.14, 1.34 and 1.16 at tt, ss_cold and ff_hot. These are model figures, with parameters from block runs on the extracted core, printed by the model bench in the same CI run. That reading stands in signoff/pending.

The crossed corners are in doc/crossings.rst. Linearity misses at one crossing and carry at another, and both stand in signoff/pending.

The datasheet (doc/datasheet.rst) describes the design, its ports, timing, start-up, transfer function and calibration, its performance at every corner, the error budget and the layout, doc/model.rst the real-number model, its calibration and its comparison with the transistors, doc/design_review.rst the reviews of the plan and of the first channel, and doc/design_notes.rst the failures met in design. doc/channel_transfer.png, drawn by doc/plot_channel.py (`make plots`) from `make channel`, shows the main sequence at tt on an earlier schematic. doc/core_layout.png, drawn by doc/plot_layout.py (`make layout-plot`), shows the drawn core. doc/model_transfer.png, doc/reconstruction_error.png and doc/dnl.png are drawn by doc/plot_model.py and doc/plot_dnl.py (`make datasheet`, which needs matplotlib) from the CI run of commit c1d986e.

Rows that are not met yet, and parts of the specification that are not built yet, stand in signoff/pending with their reasons. CI prints that list.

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
