# doglock build and sign-off targets

CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD := build
SIM := $(BUILD)/sim
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
BLOCKS := bbpd refbuf bias

# The benches that signoff starts call python3, so the project's environment comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl synth test layout layout-png loop model standin offset bench blocks check clean sweep-long budget spur flow datasheet

all: rtl synth layout test

# PYTHON ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --progress-bar off -r requirements.txt
	touch $@

# LOGIC
rtl: $(BUILD)/rtl/ctrl_cosim.vvp $(BUILD)/rtl/ctrl_tb.vvp $(BUILD)/rtl/ctrl_reset_tb.vvp

$(BUILD)/rtl/ctrl_cosim.vvp: bench/ctrl_cosim.sv $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ bench/ctrl_cosim.sv rtl/*.sv

$(BUILD)/rtl/ctrl_tb.vvp: tb/ctrl_tb.sv tb/ctrl_checks.svh $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/ctrl_tb.sv rtl/*.sv

$(BUILD)/rtl/ctrl_reset_tb.vvp: tb/ctrl_reset_tb.sv $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/ctrl_reset_tb.sv rtl/*.sv

synth: $(BUILD)/rtl/ctrl_synth.json

$(BUILD)/rtl/ctrl_synth.json: $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top ctrl; synth -top ctrl; check -assert; stat; write_json $@" > $(BUILD)/rtl/synth.log

# LOGIC FLOW
# ctrl through the kit's OpenROAD flow on two cores, then its figures at the slow and fast corners.
flow: venv
	rm -rf $(BUILD)/flow
	$(PYTHON) bench/flow.py --out $(BUILD)/flow

# LAYOUT
# The kit's PCells run in KLayout's own Python, which $(PYTHON_EXE) must name.
layout: $(BUILD)/layout/div2.gds

$(BUILD)/layout/div2.gds: layout/div2.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/div2.py $@

layout-png: $(BUILD)/layout/div2.gds
	$(PYTHON_EXE) doc/div2_layout_png.py $< doc/div2_layout.png

# TESTS OF OUR OWN SCRIPTS AND LOGIC
test: rtl venv
	cd $(BUILD)/rtl && vvp -n ctrl_reset_tb.vvp
	cd $(BUILD)/rtl && vvp -n ctrl_tb.vvp
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
# signoff sim keeps a bench's output, stderr too, in its run folder until the bench ends. The
# recipe follows that log so that the progress lines show while it runs, and prints the verdict
# of signoff sim after the log. signoff sim does not read signoff/pending, so bench/pending_rows.py
# then prints the reason of every failing row listed there, and fails only on a failing row that
# is not. The macro is one shell command, so that make bench can run all three benches.
# bench/corners.py stops a corner that the configuration does not define before anything is
# removed or started, because signoff sim would leave an empty run folder and no table behind.
# Every bench target builds the div2 layout, since both configurations name its GDS.
BENCH_INPUTS := venv layout

define corners
$(PYTHON) bench/corners.py $(1) $(CORNER)
endef

define sim
( $(call corners,$(1)) || exit 2; \
  rm -rf $(SIM)/$(2)-$(CORNER) $(SIM)/$(2)-$(CORNER).txt; mkdir -p $(SIM); \
  signoff sim $(1) $(2) --corner $(CORNER) --out $(SIM)/$(2)-$(CORNER) > $(SIM)/$(2)-$(CORNER).txt 2>&1 & run=$$!; \
  tail -n +1 -F --pid=$$run $(SIM)/$(2)-$(CORNER)/spec/$(2)/$(CORNER)/$(3) 2>/dev/null; \
  wait $$run; code=$$?; cat $(SIM)/$(2)-$(CORNER).txt; \
  $(PYTHON) bench/pending_rows.py --status $$code $(1) $(SIM)/$(2)-$(CORNER).txt $(SIM)/$(2)-$(CORNER)/spec/table.md )
endef

loop: $(BENCH_INPUTS)
	$(call sim,signoff/doglock.toml,loop,command.log)

model: $(BENCH_INPUTS)
	$(call sim,signoff/doglock.toml,model,command.log)

spur: $(BENCH_INPUTS)
	$(call sim,signoff/doglock.toml,spur,command.log)

standin: $(BENCH_INPUTS)
	$(call sim,bench/outside.toml,standin,command.log)

offset: $(BENCH_INPUTS)
	$(call sim,bench/outside.toml,bbpd_offset,command.log)

bench: $(BENCH_INPUTS)
	$(call corners,signoff/doglock.toml) || exit 2; \
	failed=0; \
	$(call sim,signoff/doglock.toml,dco,run.log) || failed=1; \
	$(call sim,signoff/doglock.toml,div2,command.log) || failed=1; \
	$(call sim,signoff/doglock.toml,duty,run.log) || failed=1; \
	exit $$failed

# WHOLE TRANSISTOR LOOP AT EVERY CORNER
# About 90 CPU minutes a corner, one corner after another. A corner that fails does not stop the
# others, and bench/sweep_long.py then exits non-zero.
SWEEP_LONG := $(SIM)/sweep-long
sweep-long: $(BENCH_INPUTS)
	rm -rf $(SWEEP_LONG)
	mkdir -p $(SWEEP_LONG)
	for corner in typical slow fast; do \
	  signoff sim bench/outside.toml loop_long --corner $$corner --out $(SWEEP_LONG)/$$corner \
	    > $(SWEEP_LONG)/$$corner.txt 2>&1 & run=$$!; \
	  tail -n +1 -F --pid=$$run $(SWEEP_LONG)/$$corner/spec/loop_long/$$corner/command.log 2>/dev/null \
	    | grep --line-buffered '^progress'; \
	  wait $$run; tail -n 3 $(SWEEP_LONG)/$$corner.txt; \
	done
	$(PYTHON) bench/sweep_long.py --doc doc/sweep_long.md $(addprefix $(SWEEP_LONG)/,typical slow fast)

blocks: $(addprefix block-,$(BLOCKS))

# NOISE BUDGET
# The model bench measures the budget's sources and combines them at each corner, and the plot
# of phase noise by source is drawn from the three run folders. A failing row of the bench still
# leaves its budget.json, so the plot is drawn before the bench's status is returned.
budget: $(BENCH_INPUTS)
	rm -rf $(SIM)/budget $(SIM)/budget.txt
	mkdir -p $(SIM)
	signoff sim signoff/doglock.toml model --corner typical,slow,fast -j 3 --out $(SIM)/budget \
	  > $(SIM)/budget.txt 2>&1; status=$$?; cat $(SIM)/budget.txt; \
	$(PYTHON) budget/plot.py $(addprefix $(SIM)/budget/spec/model/,typical/budget.json slow/budget.json fast/budget.json) \
	  --out doc/budget_phase_noise.png || status=1; \
	exit $$status

block-%: $(BENCH_INPUTS)
	$(call sim,bench/outside.toml,$*,run.log)

# SIGN-OFF
# The configurations run side by side, so that none waits behind the loop bench. Only the loop
# bench runs for long, so its progress lines are shown while they run.
check: all
	pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > $(BUILD)/$$name.signoff.txt 2>&1 & pids="$$pids $$!"; \
	  if [ $$name = doglock ]; then loop=$$!; fi; \
	done; \
	tail -n 0 -F --pid=$$loop $(BUILD)/signoff/doglock/spec/loop/typical/command.log 2>/dev/null | grep --line-buffered '^progress' & \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.txt; done; \
	exit $$status
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

# DATASHEET
# doc/datasheet.md and its plots are drawn from the folders of a whole signoff run, which RUN
# names, for example make datasheet RUN="CI run of commit abc1234". Both plots are drawn first.
# The datasheet marks a plot that could not be drawn as missing, and the target then fails.
# DATASHEET_PARTIAL=1 accepts a run made with --only, for trials into another DATASHEET_TO.
DATASHEET_FROM ?= $(BUILD)/signoff
DATASHEET_TO ?= doc
datasheet: venv
	@test -n "$(RUN)" || { echo 'datasheet: name the run, for example make datasheet RUN="CI run of commit abc1234"'; exit 1; }
	mkdir -p $(DATASHEET_TO)
	status=0; \
	$(PYTHON) doc/plot_tuning.py $(DATASHEET_FROM)/doglock/spec/dco --run "$(RUN)" --out $(DATASHEET_TO)/dco_tuning.png || status=1; \
	$(PYTHON) doc/plot_lock.py $(DATASHEET_FROM)/doglock/spec --run "$(RUN)" --out $(DATASHEET_TO)/lock_transient.png || status=1; \
	$(PYTHON) doc/datasheet.py $(DATASHEET_FROM) --run "$(RUN)" --out $(DATASHEET_TO)/datasheet.md \
	  $(if $(DATASHEET_PARTIAL),--partial) || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)

-include tests/mutants.mk
