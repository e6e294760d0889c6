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
            vdd ──┬──────────── integrator bank (20 MIM, reset, clamp, INT switches)
                  │                  │ cap<r><c>              │ cap<r><c>
 line 10 pF ─50Ω─ in ─ core ── out0..out4 ─┘      range comparators (5)    flash mux ─ buffer ─ 15 comparators
                  │   (splitter 8,4,2,1,1 + cascodes     │ above[4:0]                 │ therm[14:0]
                  │    + booster)                        └────── channel logic (SystemVerilog) ─────┘
              trim DAC (switched-capacitor reference, 5-bit trim, bias sinks) ◄── trim[4:0]
                                                              capid, exponent, mantissa, valid
```

RESULTS

## Use

Two commands do all the set-up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make channel` | runs the main sequence through the whole channel at the typical corner and prints each slice's charge and code (`CORNER=ss_cold` or `ff_hot` for the others) |
| `make test` | runs the unit tests, then `signoff run` on every configuration in signoff/ |

The project needs these tools on the path: `signoff` (the sign-off command, version 1.6c or later), ngspice 45 with its XSPICE code models and the d_cosim Icarus interface, Icarus Verilog 13, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenSTA, the SKY130 PDK in `$PDK_ROOT`, and Python 3 with NumPy. `signoff` prints its verdict on the last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and nothing is released while it does.

## Files

| Path | Contents |
|---|---|
| blocks/ | one SPICE subcircuit per block, and channel.sp, the top level |
| rtl/channel_logic.sv | CapID counter, phase one-hots, priority encoder, thermometer decoder, output registers |
| rtl/channel_cosim.sv | the vector wrapper that ngspice's d_cosim binds |
| model/channel_model.sv | real-number model of the analog channel |
| benches/ | ngspice testbenches and their post-processing |
| flow/ | the stock OpenROAD flow for the logic and its slack check |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the post-processing, the logic testbench, planted faults and test inputs |
| doc/ | datasheet, design review and design notes |
