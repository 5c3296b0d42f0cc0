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

# The plot is drawn from any run that left a trace, and the exit status is the run's own,
# so a missed row still fails the target after the plot is made.
lock: all
	status=0; $(SIGNOFF) sim $(CONFIG) loop --corner tt || status=$$?; \
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/loop_trace.csv doc/lock_transient.png || status=1; \
	exit $$status

tuning:
	$(SIGNOFF) sim $(CONFIG) line
	$(PYTHON) scripts/plot_tuning.py build/signoff/strobe.sim.line/spec/line doc/tuning_curve.png

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Logic bench and reset test
# Tool output goes to build/logic and is shown only when a step fails, so that `make -s` prints
# the case and figure lines alone. A run that ends without its figures fails the target.
LOGIC := build/logic
MODEL := $(sort $(wildcard model/*.sv))
MODEL_PARAMS := $(foreach corner,tt ss ff,+params_$(corner)=tests/cases/model_$(corner).params)

.PHONY: logic-bench
logic-bench:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/tb_logic.vvp -s tb_logic rtl/strobe_ctrl.sv $(MODEL) tests/rtl/tb_logic.sv \
		>$(LOGIC)/tb_logic.log 2>&1 || { cat $(LOGIC)/tb_logic.log; exit 1; }
	status=0; vvp -n $(LOGIC)/tb_logic.vvp +params=tests/cases/model_tt.params $(MODEL_PARAMS) \
		>$(LOGIC)/tb_logic.out 2>&1 || status=$$?; \
	grep -v ': \$$finish called at' $(LOGIC)/tb_logic.out; \
	test $$status -eq 0 && grep -q '^failures = ' $(LOGIC)/tb_logic.out && grep -q '^checks = ' $(LOGIC)/tb_logic.out \
		&& grep -q '^failure_flagged = ' $(LOGIC)/tb_logic.out
	iverilog -g2012 -o $(LOGIC)/tb_reset.vvp -s tb_reset rtl/strobe_ctrl.sv tests/rtl/tb_reset.sv \
		>$(LOGIC)/tb_reset.log 2>&1 || { cat $(LOGIC)/tb_reset.log; exit 1; }
	status=0; vvp -n $(LOGIC)/tb_reset.vvp >$(LOGIC)/tb_reset.out 2>&1 || status=$$?; \
	grep -v ': \$$finish called at' $(LOGIC)/tb_reset.out; \
	test $$status -eq 0 && grep -q '^reset_unknown_outputs = ' $(LOGIC)/tb_reset.out

clean:
	rm -rf build
