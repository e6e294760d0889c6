CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/lipsplitcolumn.toml
CROSSED := signoff/extra/crossings.toml
FRONT_END := signoff/extra/front_end.toml
CORNER ?= tt
CHANNEL_LOG := build/signoff/lipsplitcolumn.sim.channel/spec/channel/$(CORNER)/command.log
CROSSINGS := ss_1v89_0c ss_1v71_85c ff_1v71_85c ff_1v89_0c ss_rc_low ff_rc_high tt_1v71_rc_low
CROSSED_BENCHES := split linearity carry dnl range_trip stability startup
comma := ,
space := $(subst ,, )

RTL := rtl/channel_logic.sv
COSIM := build/rtl/channel_cosim
BENCH_COSIM := build/rtl/channel_cosim_bench
MODEL_RUN := build/model/model_run
# start-up count of the logic in the channel bench and the model run; the logic's own
# count of 32 periods is the logic bench's and the power-up run's. It must be a multiple
# of 4, so that the sequence starts on CapID 0, and benches/channel_post.py's FIRST_EDGE
# and benches/channel.sp's pulses follow it.
BENCH_STARTUP := 8

.PHONY: all layout layout-plot channel plots datasheet range-trip crossings power-up front-end-lag logic-bench model-run reconstruction agreement unit test pending clean

all: $(COSIM) $(BENCH_COSIM) $(MODEL_RUN) layout

$(COSIM): rtl/channel_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ rtl/channel_cosim.sv $(RTL)

$(BENCH_COSIM): rtl/channel_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Pchannel_cosim.STARTUP_PERIODS=$(BENCH_STARTUP) -o $@ rtl/channel_cosim.sv $(RTL)

# drawn core
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout/core.log 2>&1 </dev/null
	@grep "^core area" build/layout/core.log

# core layout picture, with KLayout's Python module
layout-plot: layout
	$(or $(PYTHON_EXE),python3) doc/plot_layout.py build/layout/core.gds doc/core_layout.png

# main sequence at one corner, slice by slice
# signoff sim exits non-zero while a row that it judges is missed, so only a missing
# slice table fails here
channel: all
	rm -f $(CHANNEL_LOG)
	-signoff sim $(MAIN) channel --corner $(CORNER)
	@grep "^slice" $(CHANNEL_LOG) || { echo "the channel simulation did not run"; exit 1; }

# transfer plot from the last make channel run
plots:
	python3 doc/plot_channel.py $(CHANNEL_LOG) doc/channel_transfer.png

# range comparator trip points against their taps, at every corner
range-trip:
	signoff sim $(MAIN) range_trip --corner tt,ss_cold,ff_hot

# shortest bench of every block at the crossed corners, benches side by side; each
# bench keeps the logs of every corner in build/crossings/BENCH
crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSED_BENCHES); do \
		signoff sim $(CROSSED) $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) -j 1 \
			--out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 \
			|| echo "$$bench: run failed" >> build/crossings/$$bench.log & \
	done; wait
	@grep -h -e ": run failed" -e "^[a-z_]* [a-z0-9_]*: " build/crossings/*.log

# the whole channel from a supply ramp
power-up: all
	signoff sim $(CROSSED) power_up --corner $(CORNER)

# lag from the line to the range capacitors and recovery after 9 pC, at the locked corners
front-end-lag: all
	signoff sim $(FRONT_END) front_end_lag --corner tt,ss_cold,ff_hot -j 1 --out build/front_end_lag

# self-checking logic testbench and reset test
logic-bench: build/logic/channel_logic_tb
	vvp -n $<

build/logic/channel_logic_tb: tests/logic/channel_logic_tb.sv $(RTL) model/channel_model.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tests/logic/channel_logic_tb.sv model/channel_model.sv $(RTL)

# model runs, from a parameter file in the format of channel_model's load task
PARAMETERS ?= tests/cases/model_nominal.txt

$(MODEL_RUN): model/model_run.sv model/channel_model.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Pmodel_run.STARTUP_PERIODS=$(BENCH_STARTUP) -o $@ model/model_run.sv model/channel_model.sv $(RTL)

# main sequence through the model, as a slice table
model-run: $(MODEL_RUN)
	python3 model/agreement.py sequence > build/model/main_sequence.txt
	vvp -n $(MODEL_RUN) +parameters=$(PARAMETERS) +charges=build/model/main_sequence.txt \
		+table=build/model/model_slices.txt +effective=build/model/parameters.txt

# calibration with two charges per range and CapID, then the reconstruction sweep
reconstruction: $(MODEL_RUN)
	python3 model/reconstruction.py $(PARAMETERS) $(MODEL_RUN)

# model against the transistors' slices of the last make channel run
agreement: model-run
	python3 model/agreement.py slices $(CHANNEL_LOG) build/model/main_sequence.txt > build/model/channel_slices.txt
	python3 model/agreement.py compare build/model/parameters.txt build/model/main_sequence.txt \
		build/model/channel_slices.txt build/model/model_slices.txt

# datasheet table and plots from the last make test; RUN names that run
RUN ?= the last make test
RESULTS := build/signoff/lipsplitcolumn/spec
datasheet:
	python3 doc/performance_table.py "$(RUN)" $(RESULTS)/values.csv build/signoff/core/spec/values.csv -- \
		signoff/lipsplitcolumn.limits.toml signoff/lipsplitcolumn.toml signoff/core.limits.toml > doc/performance.rst
	python3 doc/plot_model.py doc/model_transfer.png doc/reconstruction_error.png \
		tt $(RESULTS)/model/tt/sweep.txt ss_cold $(RESULTS)/model/ss_cold/sweep.txt ff_hot $(RESULTS)/model/ff_hot/sweep.txt
	python3 doc/plot_dnl.py doc/dnl.png $(RESULTS)/dnl/tt_sample_*/thresholds.txt

unit:
	python3 -m unittest discover -s tests -v

test: all unit
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
