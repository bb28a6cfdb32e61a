PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
RTL := rtl/spot_sigma_seq.sv
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl test signoff pending clean

all: rtl

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

rtl: $(BUILD)/rtl/cosim_ctrl.vvp

$(BUILD)/rtl/cosim_ctrl.vvp: $(RTL) benches/cosim_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	@set -e; for config in $(RUNS); do $(SIGNOFF) run $$config; done

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD) spec
