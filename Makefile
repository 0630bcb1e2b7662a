IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff

IVERILOG_FLAGS := -g2012
RTL := rtl/sequencer.sv

.PHONY: cosim layout test test-python test-logic demo clean

# CO-SIMULATION
cosim: build/cosim/sequencer.vvp

build/cosim/sequencer.vvp: benches/cosim/sequencer_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequencer_cosim -o $@ $^

# LAYOUT
# Always redrawn, so a patched copy never keeps a GDS whose time stamp looks newer.
layout:
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) scripts/draw_preamp.py build/gds/preamp.gds

# TESTS
test: test-python test-logic

test-python:
	$(PYTHON) -m unittest discover -s tests

build/logic/%.vvp: tests/logic/%.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $* -o $@ $^

# vvp exits with 0 whatever the benches find, so their printed counts decide.
test-logic: build/logic/sequencer_tb.vvp build/logic/reset_test.vvp
	$(VVP) -n build/logic/sequencer_tb.vvp > build/logic/sequencer_tb.log
	$(VVP) -n build/logic/reset_test.vvp > build/logic/reset_test.log
	@cat build/logic/sequencer_tb.log build/logic/reset_test.log
	@grep -qx 'failures = 0' build/logic/sequencer_tb.log || { echo 'sequencer_tb failed'; exit 1; }
	@grep -qx 'reset_unknown_outputs = 0' build/logic/reset_test.log || { echo 'reset_test failed'; exit 1; }

# DEMO
demo: cosim
	@mkdir -p build/demo
	$(SIGNOFF) sim signoff/havenslope.toml convert --corner tt > build/demo/convert.log 2>&1 \
		|| { cat build/demo/convert.log; exit 1; }
	@cat build/demo/convert.log
	@grep -o 'code_[0-9]*=[0-9]*' build/demo/convert.log | tr '=' ' ' | grep . \
		|| { echo 'no codes printed'; exit 1; }

clean:
	rm -rf build/cosim build/logic build/demo build/gds
