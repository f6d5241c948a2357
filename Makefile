# ------------------------------------------------------------------------------
# Makefile    build, tests, benches and sign-off of coufrac
# ------------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON  ?= python3
BUILD   := build
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL          := rtl/mash2.sv rtl/dac_code.sv
CTRL_RTL     := rtl/coufrac_ctrl.sv rtl/regs.sv rtl/sequencer.sv rtl/band_search.sv \
                rtl/lock_detect.sv rtl/lms_trim.sv $(RTL)
LOOP_LOGIC   := $(BUILD)/cosim/loop_logic.vvp
PATTERN      := $(BUILD)/cosim/divider_pattern.vvp

.PHONY: all rtl test loop loop-corners loop-full dev-loop signoff area clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

all: rtl model

rtl: $(LOOP_LOGIC) $(PATTERN) $(BUILD)/rtl/synth.ok

# The loop's two co-simulation wrappers, as benches/loop.py builds them.
$(LOOP_LOGIC): benches/loop_logic.sv benches/lock_logic.sv $(CTRL_RTL) rtl/icp_table.svh
	mkdir -p $(@D)
	$(PYTHON) benches/reset/icp_table_flat.py rtl/icp_table.svh $(@D)/icp_table_flat.svh
	iverilog -g2012 -I $(@D) -s loop_logic -o $@ benches/loop_logic.sv $(CTRL_RTL)
	iverilog -g2012 -s lock_logic -o $(@D)/lock_logic.vvp benches/lock_logic.sv $(RTL)

$(PATTERN): benches/divider_pattern.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ benches/divider_pattern.sv

# Yosys must map the product logic with no latch, so a construct it cannot
# synthesise fails here.
$(BUILD)/rtl/synth.ok: $(CTRL_RTL) rtl/icp_table.svh
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/coufrac_ctrl.log -p "read_slang -I rtl $(CTRL_RTL) \
	  --top coufrac_ctrl; synth -top coufrac_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH*; \
	  tee -o $(BUILD)/rtl/coufrac_ctrl.stat stat" > /dev/null
	touch $@

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

# Loop at one corner in the form that CI runs, with the lock transient plot.
# LOOP_FLAGS=--smoke only shows that the decks start.
LOOP_FLAGS ?=
loop: rtl
	mkdir -p $(BUILD)/loop doc/plots
	$(PYTHON) benches/loop.py --form two-run --corner $(CORNER) --out $(BUILD)/loop/$(CORNER) $(LOOP_FLAGS) | tee $(BUILD)/loop/$(CORNER).txt
	$(if $(LOOP_FLAGS),,$(PYTHON) tools/plot_lock.py $(BUILD)/loop/$(CORNER)/settle doc/plots/lock_transient_$(CORNER).png)

loop-corners:
	$(MAKE) loop CORNER=ss
	$(MAKE) loop CORNER=ff

# Whole transistor loop, 4 us, about 1.2 to 1.5 CPU hours a corner.
loop-full: rtl
	mkdir -p $(BUILD)/loop-full doc/plots
	$(PYTHON) benches/loop.py --form full --corner $(CORNER) --out $(BUILD)/loop-full/$(CORNER) $(LOOP_FLAGS) | tee $(BUILD)/loop-full/$(CORNER).txt
	$(if $(LOOP_FLAGS),,$(PYTHON) tools/plot_lock.py $(BUILD)/loop-full/$(CORNER) doc/plots/lock_full_$(CORNER).png)

# Development loop with stand-ins, STAGE as in doc/loop.rst.
STAGE ?= all
dev-loop: rtl
	mkdir -p $(BUILD)/loop doc/plots
	$(PYTHON) benches/loop.py --corner $(CORNER) --out $(BUILD)/dev/$(subst $(comma),_,$(STAGE)) --behavioural $(STAGE)

comma := ,

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Device-area estimate of every cell (doc/datasheet.rst).
area:
	$(PYTHON) tools/area.py

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Model and logic bench
# ------------------------------------------------------------------------------

MODEL_SOURCES := model/coufrac_model_pkg.sv model/bias_model.sv model/loop_filter_model.sv \
                 model/vco_model.sv model/divider_model.sv model/pfd_model.sv \
                 model/early_late_model.sv model/pump_dac_model.sv
LOOP_MODEL    := $(BUILD)/model/loop_model

.PHONY: model logic-bench

# Real-number loop around the logic (doc/model.rst), for example
#   build/model/loop_model +params=model/typical_params.txt +n_int=19 +frac=16384 +mode=2 +run_us=30
model: $(LOOP_MODEL)

$(LOOP_MODEL): $(MODEL_SOURCES) model/loop_model.sv $(wildcard rtl/*.sv rtl/*.svh)
	mkdir -p $(BUILD)/model
	verilator --binary --timing -O3 --x-assign fast --x-initial fast -CFLAGS -O2 \
	  -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY -j 2 -Irtl --top-module loop_model \
	  -Mdir $(BUILD)/model/obj -o loop_model $(MODEL_SOURCES) $(wildcard rtl/*.sv) model/loop_model.sv \
	  > $(BUILD)/model/build.log 2>&1 || (tail -40 $(BUILD)/model/build.log; exit 1)
	cp $(BUILD)/model/obj/loop_model $@

# Self-checking cases of the logic around the models, about 3.5 CPU minutes.
logic-bench:
	$(PYTHON) benches/logic/run.py

# ------------------------------------------------------------------------------
# Logic flow
# ------------------------------------------------------------------------------

.PHONY: flow

# Stock OpenROAD flow of the logic into build/flow, its slack at the slow and
# fast corners, and the logic bench and reset test on the routed netlist
# (Logic flow document).
flow:
	$(PYTHON) flow/bench.py
