# =============================================================================
# Makefile  --  build and test targets of the Khusar ADC
# =============================================================================

# -----------------------------------------------------------------------------
# Tools and paths
# -----------------------------------------------------------------------------
NGSPICE   ?= ngspice
VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp

ROOT      := $(abspath .)
BUILD     := $(ROOT)/build

LOGIC_RTL := $(ROOT)/rtl/sar_logic.sv
COSIM_RTL := $(ROOT)/rtl/sar_logic_cosim.sv
LOGIC_TB  := $(ROOT)/tests/logic/sar_logic_tb.sv
MODEL_RTL := $(ROOT)/model/sar_adc_model.sv
RESET_TB  := $(ROOT)/tests/logic/sar_logic_reset_tb.sv

COSIM_DIR := $(BUILD)/cosim
BENCH_DIR := $(BUILD)/logic/bench
RESET_DIR := $(BUILD)/logic/reset

SIGNOFF   ?= signoff
CONFIG    := signoff/khusar.toml
VIN       ?=
BENCH     ?=
CROSSING  ?=
JOBS      ?=
SAMPLES   ?= 40
PYTHON    ?= python3
PYTHON_EXE ?= python3

DRAWN_CELLS    := dac_array sample_switch dac_driver comparator level_shifter
ANALOG_BENCHES := adc_dc adc_mid dac_step dac_weights comp_offset comp_memory comp_kick comp_noise hold_droop
WEIGHTS_TT     := $(BUILD)/signoff/khusar.sim.dac_weights/spec/dac_weights/tt/dac_weights.txt

SWEEP_CONFIG   := records/sweep.toml
SWEEP_DIR      := $(BUILD)/sweep
SWEEP_SAMPLES  ?= 3

MODEL_DIR      := $(BUILD)/model
MODEL_TT       := $(MODEL_DIR)/signoff_tt
MODEL_SLOW     := $(MODEL_DIR)/signoff_slow_70

.PHONY: all tt corners mc sweep crossings power test cosim logic logic-bench logic-reset logic-flow layout layout-gds model plots signoff

all: test tt

# -----------------------------------------------------------------------------
# Whole converter at typical
# -----------------------------------------------------------------------------
# VIN converts one differential input in place of the 16 code centres. It is
# checked before anything is built, so the logic and layouts are made by a
# second make and not as prerequisites. The check reads VIN from the
# environment, where make puts a variable set on its command line, because a
# quote in VIN would break the shell line.
tt:
	$(if $(VIN),@$(PYTHON) scripts/check_vin.py "$$VIN")
	@$(MAKE) --no-print-directory cosim layout-gds
	$(SIGNOFF) sim $(CONFIG) adc_dc --corner tt $(if $(VIN),--at vin=$(VIN))
	@grep -h '^conversion' $(BUILD)/signoff/khusar.sim.adc_dc/spec/adc_dc/tt*/post.log

# -----------------------------------------------------------------------------
# Corners and mismatch
# -----------------------------------------------------------------------------
corners: cosim layout-gds
	for bench in $(ANALOG_BENCHES); do \
	  for corner in tt slow fast; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done
	$(SIGNOFF) sim $(CONFIG) comp_noise --corner tt --samples 0 --at temp=70

# The what-if draws the planned MIM mismatch on the nominal weights, so it
# reruns dac_weights without mismatch after the mismatch runs.
mc: cosim layout-gds
	$(SIGNOFF) sim $(CONFIG) dac_weights --corner tt --samples $(SAMPLES)
	$(SIGNOFF) sim $(CONFIG) comp_offset --corner tt,slow,fast --samples $(SAMPLES)
	$(SIGNOFF) sim $(CONFIG) dac_weights --corner tt --samples 0
	$(PYTHON) measure/dnl_whatif.py $(WEIGHTS_TT)
	$(MAKE) sweep

# Mid-scale sweep at fast and at fast with 0.75 V, under mismatch through
# the stretch rows of its own configuration. Each run's
# codes and widths are gathered in build/sweep/records.txt.
sweep: cosim layout-gds
	$(SIGNOFF) sim $(SWEEP_CONFIG) adc_sweep --corner fast --samples $(SWEEP_SAMPLES) \
	    --out $(SWEEP_DIR)/fast_mismatch
	@for log in $(SWEEP_DIR)/fast_mismatch/spec/adc_sweep/*/post.log; do \
	  echo "=== $$(basename $$(dirname $$log))"; cat $$log; \
	done > $(SWEEP_DIR)/records.txt
	@echo "records written to $(SWEEP_DIR)/records.txt"

# -----------------------------------------------------------------------------
# Corner crossings
# -----------------------------------------------------------------------------
# BENCH and CROSSING narrow the table to one bench or one crossing, and JOBS
# sets the runs at once.
crossings: cosim layout-gds
	$(PYTHON) crossings/run_crossings.py $(addprefix --bench ,$(BENCH)) \
	    $(addprefix --crossing ,$(CROSSING)) $(addprefix --jobs ,$(JOBS))

# -----------------------------------------------------------------------------
# Power by supply and block
# -----------------------------------------------------------------------------
# The adc_dc deck and adc_idle at each corner, then the datasheet's table,
# which is committed. The runs take about 13.5 min of CPU, almost all of it
# in the adc_dc deck, and 7 min of wall time at two runs at a time.
POWER_CONFIG  := records/power.toml
POWER_DIR     := $(BUILD)/power
POWER_CORNERS := tt slow fast ff_passives_high
POWER_TABLE   := doc/power_table.inc
POWER_JOBS    ?= 2

comma := ,
empty :=
space := $(empty) $(empty)

power: cosim layout-gds
	$(SIGNOFF) sim $(POWER_CONFIG) adc_dc_power adc_idle --samples 0 -j $(POWER_JOBS) \
	    --corner $(subst $(space),$(comma),$(POWER_CORNERS)) --out $(POWER_DIR)
	$(PYTHON) measure/power_table.py $(POWER_DIR) $(addprefix --corner ,$(POWER_CORNERS)) \
	    --out $(POWER_TABLE)

# -----------------------------------------------------------------------------
# Measurement code tests
# -----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# -----------------------------------------------------------------------------
# Whole sign-off
# -----------------------------------------------------------------------------
signoff: cosim layout-gds
	$(SIGNOFF) run $(CONFIG)

# -----------------------------------------------------------------------------
# Drawn layouts
# -----------------------------------------------------------------------------
# PYTHON_EXE must hold the klayout module.
layout-gds:
	$(PYTHON_EXE) layout/dac_array.py
	$(PYTHON_EXE) layout/sample_switch.py
	$(PYTHON_EXE) layout/dac_driver.py
	$(PYTHON_EXE) layout/level_shifter.py
	$(PYTHON_EXE) layout/comparator.py

# Every drawn block is signed off in its own configuration, then the DAC
# benches rerun on the extracted core and the areas are summed as the core
# instances them.
layout: layout-gds
	for cell in $(DRAWN_CELLS); do $(SIGNOFF) run signoff/$$cell.toml || exit 1; done
	$(SIGNOFF) sim $(CONFIG) dac_weights --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) dac_step --corner slow --samples 0
	$(PYTHON) layout/areas.py

# -----------------------------------------------------------------------------
# Real-number model
# -----------------------------------------------------------------------------
# model_sine at both corners of its rows, then the records that take too long
# for sign-off, from the block figures of those two runs.
model: layout-gds
	$(SIGNOFF) sim $(CONFIG) model_sine --corner tt --samples 0 --out $(MODEL_TT)
	$(SIGNOFF) sim $(CONFIG) model_sine --corner slow --samples 0 --at temp=70 --out $(MODEL_SLOW)
	$(PYTHON) model/model_records.py --out $(MODEL_DIR) --whatif slow_70 \
	    --corner tt $(MODEL_TT)/spec/model_sine/tt \
	    --corner slow_70 $(MODEL_SLOW)/spec/model_sine/slow_temp_70.0

# -----------------------------------------------------------------------------
# SAR logic for ngspice d_cosim
# -----------------------------------------------------------------------------
# vlnggen names its library after the first .v source and finds none among
# .sv sources, so the library comes out as .so and is renamed.
cosim: $(COSIM_DIR)/sar_logic.so

$(COSIM_DIR)/sar_logic.so: $(LOGIC_RTL) $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module sar_logic_cosim \
	    $(COSIM_RTL) $(LOGIC_RTL) > vlnggen.log 2>&1
	mv $(COSIM_DIR)/.so $@ || (cat $(COSIM_DIR)/vlnggen.log; exit 1)

# -----------------------------------------------------------------------------
# SAR logic self-checking testbench
# -----------------------------------------------------------------------------
logic-bench: $(BENCH_DIR)/Vsar_logic_tb
	$(BENCH_DIR)/Vsar_logic_tb +verilator+quiet

$(BENCH_DIR)/Vsar_logic_tb: $(LOGIC_RTL) $(LOGIC_TB) $(MODEL_RTL)
	mkdir -p $(BENCH_DIR)
	$(VERILATOR) --binary --timing --build-jobs 1 -Wno-fatal \
	    --top-module sar_logic_tb --Mdir $(BENCH_DIR) \
	    $(LOGIC_TB) $(MODEL_RTL) $(LOGIC_RTL) > $(BENCH_DIR)/build.log 2>&1 \
	    || (cat $(BENCH_DIR)/build.log; exit 1)

# -----------------------------------------------------------------------------
# SAR logic through the stock OpenROAD flow
# -----------------------------------------------------------------------------
# The flow's work folder is build/logic/flow, emptied at every run.
logic: logic-bench logic-reset logic-flow

logic-flow:
	$(PYTHON) flow/run_flow.py

# -----------------------------------------------------------------------------
# SAR logic reset test
# -----------------------------------------------------------------------------
logic-reset: $(RESET_DIR)/sar_logic_reset_tb.vvp
	$(VVP) -n $(RESET_DIR)/sar_logic_reset_tb.vvp

$(RESET_DIR)/sar_logic_reset_tb.vvp: $(LOGIC_RTL) $(RESET_TB)
	mkdir -p $(RESET_DIR)
	$(IVERILOG) -g2012 -s sar_logic_reset_tb -o $@ $(RESET_TB) $(LOGIC_RTL)

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------
# matplotlib is needed here only, so it is installed here and not in CI.
PLOT_DIR := $(BUILD)/plots

plots: cosim layout-gds model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) dac_step --corner slow --samples 0 --out $(PLOT_DIR)/dac_step
	$(PYTHON) doc/img/plots.py
