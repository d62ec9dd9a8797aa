# doglock build and sign-off targets

CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
BUILD := build

.PHONY: all rtl synth test logic-reset loop standin offset bench check clean

all: rtl synth test

# LOGIC
rtl: $(BUILD)/rtl/ctrl_cosim.vvp $(BUILD)/rtl/ctrl_tb.vvp $(BUILD)/rtl/ctrl_reset_tb.vvp

$(BUILD)/rtl/ctrl_cosim.vvp: bench/ctrl_cosim.sv $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ bench/ctrl_cosim.sv rtl/*.sv

$(BUILD)/rtl/ctrl_tb.vvp: tb/ctrl_tb.sv $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/ctrl_tb.sv rtl/*.sv

$(BUILD)/rtl/ctrl_reset_tb.vvp: tb/ctrl_reset_tb.sv $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/ctrl_reset_tb.sv rtl/*.sv

synth: $(BUILD)/rtl/ctrl_synth.json

$(BUILD)/rtl/ctrl_synth.json: $(wildcard rtl/*.sv)
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv --top ctrl; synth -top ctrl; check -assert; stat; write_json $@" > $(BUILD)/rtl/synth.log

# TESTS OF OUR OWN SCRIPTS AND LOGIC
test: rtl
	cd $(BUILD)/rtl && vvp -n ctrl_reset_tb.vvp
	cd $(BUILD)/rtl && vvp -n ctrl_tb.vvp
	$(PYTHON) -m pytest -q tests

# ONE BENCH OR THE LOOP AT ONE CORNER
loop:
	signoff sim signoff/doglock.toml loop --corner $(CORNER)

standin:
	signoff sim bench/outside.toml standin --corner $(CORNER)

offset:
	signoff sim bench/outside.toml bbpd_offset --corner $(CORNER)

bench: 
	for bench in dco div2 duty; do signoff sim signoff/doglock.toml $$bench --corner $(CORNER) || exit 1; done

# SIGN-OFF
check: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf $(BUILD)
