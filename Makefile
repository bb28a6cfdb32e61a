PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
RTL := rtl/spot_sigma_seq.sv
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl layout plot test signoff blocks crossings select_change powerup temperature_mismatch datasheet pending clean

all: rtl

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

rtl: $(BUILD)/rtl/cosim_ctrl.vvp

$(BUILD)/rtl/cosim_ctrl.vvp: $(RTL) benches/cosim_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# sensing core layout, from the Magic script
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := $(BUILD)/layout/sense_core.gds

layout: $(GDS)

$(GDS): layout/sense_core.tcl layout/extblock.py
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense_core.tcl > $(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	test -s $@
	$(KLAYOUT_PYTHON) layout/extblock.py $@

plot: doc/sense_core_layout.png

doc/sense_core_layout.png: $(GDS) layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

test: deps rtl
	$(PYTHON) -m pytest -q -n auto --dist worksteal tests

signoff: deps rtl layout
	@set -e; for config in $(RUNS); do $(SIGNOFF) run $$config; done

# block benches outside CI, one corner after another
blocks:
	@set -e; for bench in level_up clock_gen comparator input_mux; do \
	  for corner in typical slow_cold fast_hot; do \
	    $(SIGNOFF) sim benches/blocks.toml $$bench --corner $$corner --samples 0; \
	  done; \
	done

# block benches at the corner crossings outside CI, one crossing after another, then their table
CROSSINGS := ss_cold ff_hot_3v0 ff_hot_wcs ss_cold_bcs
CROSSING_BENCHES := ota comparator input_mux level_up clock_gen model startup dvbe
CROSSING_DIR := $(BUILD)/crossings

crossings: layout
	@status=0; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out $(CROSSING_DIR)/$$corner || status=1; \
	done; \
	$(PYTHON) -m spotsigma.crossings $(addprefix $(CROSSING_DIR)/,$(CROSSINGS)) > $(CROSSING_DIR)/table.rst || status=1; \
	cat $(CROSSING_DIR)/table.rst; exit $$status

# settling after a select change, whole macro at slow_cold, outside CI (about 50 minutes)
select_change: layout
	$(SIGNOFF) sim benches/select_change.toml select_change --corner slow_cold --samples 0 -j 2

# whole-macro power-up cases at every corner, outside CI
powerup: rtl layout
	@status=0; for corner in typical slow_cold fast_hot; do \
	  $(SIGNOFF) sim benches/powerup.toml powerup --corner $$corner --samples 0 -j 2 || status=1; \
	done; exit $$status

# temperature error over mismatch at typical, each sample with its own 27 C scale, outside CI
# (about 10 CPU-minutes a sample)
SAMPLES ?= 20
JOBS ?= 2
temperature_mismatch: layout
	$(SIGNOFF) sim benches/temperature_mismatch.toml tempsense_mismatch --samples $(SAMPLES) -j $(JOBS)

# datasheet and its curves from a signoff run of spot_sigma, named by RUN
# and, named by MISMATCH_RUN, the temperature error over mismatch of make temperature_mismatch
SPEC ?= spec
RUN_DIR ?= $(BUILD)/signoff/spot_sigma/spec
MISMATCH_DIR ?= $(BUILD)/signoff/temperature_mismatch.sim.tempsense_mismatch/spec
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN='...'" >&2; exit 1; }
	$(PYTHON) -m spotsigma.datasheet $(SPEC) --runs $(RUN_DIR) --run "$(RUN)" \
	  $(if $(MISMATCH_RUN),--mismatch $(MISMATCH_DIR) --mismatch-run "$(MISMATCH_RUN)")

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD) spec

# logic benches in Icarus: the engine around the model, and the reset test of the logic top
LOGIC_RTL := rtl/spot_sigma_seq.sv rtl/spot_sigma_char.sv rtl/spot_sigma_ctrl.sv
LOGIC_BUILD := $(BUILD)/logic

.PHONY: logic_bench logic_reset ramp_reference

$(LOGIC_BUILD)/logic_tb.vvp: benches/logic_tb.sv model/spot_sigma_model.sv $(LOGIC_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(LOGIC_BUILD)/logic_reset_tb.vvp: benches/logic_reset_tb.sv $(LOGIC_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(LOGIC_BUILD)/ramp_tb.vvp: model/ramp_tb.sv model/spot_sigma_model.sv rtl/spot_sigma_char.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

logic_bench: $(LOGIC_BUILD)/logic_tb.vvp
	vvp -n $<

logic_reset: $(LOGIC_BUILD)/logic_reset_tb.vvp
	vvp -n $<

# the trim ramps on the reference model, which is the bench's default
ramp_reference: $(LOGIC_BUILD)/ramp_tb.vvp
	vvp -n $<

# OpenROAD flow of the logic at the slow and fast corners
.PHONY: flow
FLOW_WORK := $(BUILD)/flow/orfs

flow:
	flow/run.sh $(FLOW_WORK)
	$(PYTHON) -m spotsigma.flow_report $(FLOW_WORK)
