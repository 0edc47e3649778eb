# captap build and test targets
SHELL := /bin/bash
BUILD := build
PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all logic lint test layout sim logic-bench reset-test flow model-spectrum plots area clean
.DELETE_ON_ERROR:

all: logic layout

# the kit's cell models, for the controller's clock gate
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic: $(BUILD)/logic/dac_logic_cosim.vvp

# Icarus warns about every edge-sensitive specify path of the cell models, so
# its output goes to a log.
$(BUILD)/logic/dac_logic_cosim.vvp: rtl/dac_logic.sv benches/dac_logic_cosim.sv
	test -n "$(PDK_ROOT)"
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dac_logic_cosim -l $(CELL_MODELS)/sg13g2_udp.v -l $(CELL_MODELS)/sg13g2_stdcell.v $^ \
		>$(@D)/iverilog_cosim.log 2>&1 || { grep -v "sorry: ifnone" $(@D)/iverilog_cosim.log | tail -20; exit 1; }

# Elaborate the logic as the flow's front end does, with the kit's cells read
# from their liberty as black boxes first.
lint:
	test -n "$(PDK_ROOT)"
	yosys -q -p "read_liberty -lib $(CELL_LIBERTY); read_slang rtl/dac_logic.sv; hierarchy -check -top dac_logic"

layout: $(BUILD)/layout/ota.gds

# Magic writes rppd without EXTBlock, which the kit needs to see a resistor.
# The drawing script also extracts the cell, and the merged netlist is the one
# that the whole-circuit runs simulate.
$(BUILD)/layout/ota.gds: layout/ota.tcl layout/extblock.py layout/merge_fingers.py
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl \
		</dev/null >$(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $@
	python3 layout/merge_fingers.py $(@D)/ota_fingers.spice $(@D)/ota.spice ota

test: lint logic
	python3 -m pytest -q tests

# controller bench and reset test in Icarus, into build/logic
logic-bench reset-test:
	bash benches/logic.sh

# the logic through the stock flow into build/flow
flow:
	bash flow/run.sh

# one bench at one corner, for example make sim BENCH=loop CORNER=ss_cold
CONFIG ?= signoff/dac.toml
CORNER ?= tt
sim: logic layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plots from the files of the last sign-off run
RUN ?= $(BUILD)/signoff/dac/spec
plots: layout model-spectrum
	python3 scripts/plots.py --run $(RUN)

# block areas from device area, scaled by the drawn amplifier's ratio
OTA_AREA_UM2 ?= 23651
area:
	python3 scripts/device_area.py --ota-layout-um2 $(OTA_AREA_UM2)

# A long delta-sigma record on the real-number model, too long for the whole
# circuit. The parameters and trim codes are those of the model bench at tt.
model-spectrum:
	python3 scripts/model_spectrum.py --parameters model/tt_parameters.txt --codes model/tt_codes.txt

clean:
	rm -rf $(BUILD)
