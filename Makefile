# captap build and test targets
SHELL := /bin/bash
BUILD := build

.PHONY: all logic test clean

all: logic

logic: $(BUILD)/logic/dac_logic_cosim.vvp

$(BUILD)/logic/dac_logic_cosim.vvp: rtl/dac_logic.sv benches/dac_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s dac_logic_cosim $^

test: logic
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
