# LEMCAS build and tests

IVERILOG ?= iverilog
PYTHON ?= python3

RTL_BUILD := build/rtl

.PHONY: all setup test modulator clean-rtl layout extract crossings

all: $(RTL_BUILD)/lemcas_cancel.vvp $(RTL_BUILD)/lemcas_cancel_tb.vvp

# Build the cancellation logic alone, the top that d_cosim loads
$(RTL_BUILD)/lemcas_cancel.vvp: rtl/lemcas_cancel.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lemcas_cancel -o $@ $^

$(RTL_BUILD)/lemcas_cancel_tb.vvp: rtl/lemcas_cancel.sv tests/lemcas_cancel_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lemcas_cancel_tb -o $@ $^

# Install the Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: all
	$(PYTHON) -m pytest -v

# Run the whole modulator on transistors at the typical corner
modulator: all extract
	signoff sim signoff/lemcas.toml modulator --corner tt

clean-rtl:
	rm -rf $(RTL_BUILD)

# Draw the first integrator, and copy its schematics for LVS without the wire estimates
LAYOUT_BUILD := build/layout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LVS_SOURCES := $(wildcard $(addprefix circuits/,lemcas_int1.spice lemcas_ota.spice lemcas_cmfb.spice lemcas_tg.spice lemcas_bootsw.spice))

layout:
	@mkdir -p $(LAYOUT_BUILD) build/lvs
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE) layout/lemcas_int1.py $(LAYOUT_BUILD)/lemcas_int1.gds
	for file in $(LVS_SOURCES); do sed '/^cw/d' $$file > build/lvs/$$(basename $$file); done

# Magic's flat extraction of the drawn int1 with the parallel fingers of each transistor merged
# into one kit device with m, which the models configuration simulates (lemcas/merge_fingers.py)
extract: layout
	signoff extract layout/extract.toml lemcas_int1
	$(PYTHON) lemcas/merge_fingers.py build/extracted/lemcas_int1.spice build/extracted/lemcas_int1_merged.spice

# Each block's shortest bench at the crossing corners, outside CI
crossings: all layout
	bash benches/crossings.sh

# Behavioural model of both stages with the logic, in Verilator
VERILATOR ?= verilator
MODEL_BUILD := build/model
MODEL_SOURCES := model/lemcas_loop.sv model/lemcas_model_tb.sv rtl/lemcas_cancel.sv rtl/lemcas_calibration.sv rtl/lemcas_logic.sv

.PHONY: model model-sweeps

all: $(MODEL_BUILD)/lemcas_model

model: $(MODEL_BUILD)/lemcas_model

$(MODEL_BUILD)/lemcas_model: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style \
		--top-module lemcas_model_tb -Mdir $(MODEL_BUILD)/obj -o ../lemcas_model $(MODEL_SOURCES)

# Calibration logic, its reset test and its bench around the behavioural loop. The benches
# build their own copies in their run folders, so a patched tree is never judged on old binaries.
LOGIC_SOURCES := rtl/lemcas_cancel.sv rtl/lemcas_calibration.sv rtl/lemcas_logic.sv
LOGIC_BENCH_BUILD ?= build/logic_bench

.PHONY: logic logic-bench reset-test

all: $(RTL_BUILD)/lemcas_logic.vvp $(RTL_BUILD)/lemcas_logic_reset_tb.vvp $(LOGIC_BENCH_BUILD)/logic_bench_tb

logic: $(RTL_BUILD)/lemcas_logic.vvp

$(RTL_BUILD)/lemcas_logic.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lemcas_logic -o $@ $^

$(RTL_BUILD)/lemcas_logic_reset_tb.vvp: $(LOGIC_SOURCES) tests/lemcas_logic_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s lemcas_logic_reset_tb -o $@ $^

$(LOGIC_BENCH_BUILD)/logic_bench_tb: model/lemcas_loop.sv $(LOGIC_SOURCES) benches/logic_bench_tb.sv
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style \
		--top-module logic_bench_tb -Mdir $(LOGIC_BENCH_BUILD)/obj -o ../logic_bench_tb $^

reset-test:
	bash benches/reset_test.sh

logic-bench:
	bash benches/logic_bench.sh

# OpenROAD flow of the logic into build/flow, with its route and slack figures
.PHONY: flow
flow:
	bash flow/run.sh

# Long sweeps of the model at tt and ss_cold, outside CI: each corner's model bench makes the
# parameters, then lemcas/model_sweeps.py runs the level sweep, a long spectrum and the
# calibration over several noise seeds
SWEEP_CORNERS := tt ss_cold

model-sweeps: all
	@for corner in $(SWEEP_CORNERS); do \
		signoff sim signoff/lemcas.toml model --corner $$corner --out $(MODEL_BUILD)/bench_$$corner || exit 1; \
		cp $(MODEL_BUILD)/bench_$$corner/spec/model/$$corner/model_params.txt $(MODEL_BUILD)/params_$$corner.txt || exit 1; \
		$(PYTHON) -m lemcas.model_sweeps $(MODEL_BUILD)/params_$$corner.txt $(MODEL_BUILD)/sweep_$$corner \
			> $(MODEL_BUILD)/sweep_$$corner.txt || { cat $(MODEL_BUILD)/sweep_$$corner.txt; exit 1; }; \
		cat $(MODEL_BUILD)/sweep_$$corner.txt; \
	done
