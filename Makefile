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
	signoff extract signoff/lemcas_int1.toml lemcas_int1
	$(PYTHON) lemcas/merge_fingers.py build/extracted/lemcas_int1.spice build/extracted/lemcas_int1_merged.spice

# Each block's shortest bench at the crossing corners, outside CI
crossings: all layout
	bash benches/crossings.sh
