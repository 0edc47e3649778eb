# captap build and test targets
SHELL := /bin/bash
BUILD := build

.PHONY: all logic lint test clean

all: logic

logic: $(BUILD)/logic/dac_logic_cosim.vvp

$(BUILD)/logic/dac_logic_cosim.vvp: rtl/dac_logic.sv benches/dac_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dac_logic_cosim $^

# elaborate the logic as the flow's front end does
lint:
	yosys -q -p "read_slang rtl/dac_logic.sv; hierarchy -check -top dac_logic"

test: lint logic
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
