CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/lipsplitcolumn.toml
CORNER ?= tt

RTL := rtl/channel_logic.sv
COSIM := build/rtl/channel_cosim

.PHONY: all layout layout-plot channel plots range-trip logic-bench unit test pending clean

all: $(COSIM) layout

$(COSIM): rtl/channel_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ rtl/channel_cosim.sv $(RTL)

# drawn core
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout/core.log 2>&1 </dev/null
	@grep "^core area" build/layout/core.log

# core layout picture, with KLayout's Python module
layout-plot: layout
	$(or $(PYTHON_EXE),python3) doc/plot_layout.py build/layout/core.gds doc/core_layout.png

# main sequence at one corner, slice by slice
channel: all
	signoff sim $(MAIN) channel --corner $(CORNER)
	@grep "^slice" build/signoff/lipsplitcolumn.sim.channel/spec/channel/$(CORNER)/post.log

# transfer plot from the last make channel run
plots:
	python3 doc/plot_channel.py build/signoff/lipsplitcolumn.sim.channel/spec/channel/$(CORNER)/post.log doc/channel_transfer.png

# range comparator trip points against their taps, at every corner
range-trip:
	for corner in tt ss_cold ff_hot; do signoff sim $(MAIN) range_trip --corner $$corner; done

# self-checking logic testbench and reset test
logic-bench: build/logic/channel_logic_tb
	vvp -n $<

build/logic/channel_logic_tb: tests/logic/channel_logic_tb.sv $(RTL) model/channel_model.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tests/logic/channel_logic_tb.sv model/channel_model.sv $(RTL)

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
