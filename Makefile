PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/strobe.toml
LOOP_RUN := build/signoff/strobe.sim.loop/spec/loop/tt

RTL := rtl/strobe_ctrl.sv rtl/strobe_ctrl_cosim.sv
CONTROLLER := build/rtl/strobe_ctrl_cosim.vvp

.PHONY: all lock tuning test signoff clean

all: $(CONTROLLER)

$(CONTROLLER): $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s strobe_ctrl_cosim $(RTL)

lock: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/loop_trace.csv doc/lock_transient.png

tuning:
	$(SIGNOFF) sim $(CONFIG) line
	$(PYTHON) scripts/plot_tuning.py build/signoff/strobe.sim.line/spec/line doc/tuning_curve.png

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
