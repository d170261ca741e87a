# SAR ADC macro: logic build, generated sources, tests and sign-off

PYTHON ?= python3
BUILD := build/rtl
RTL := rtl/sar_k_pkg.sv rtl/sar_logic.sv

.PHONY: all rtl generate test pytest signoff convert setup clean

all: rtl

rtl: $(BUILD)/sar_logic.vvp $(BUILD)/yosys.log

$(BUILD)/sar_logic.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL)

$(BUILD)/yosys.log: $(RTL)
	mkdir -p $(BUILD)
	yosys -q -l $@ -p "read_slang $(RTL) --top sar_logic; hierarchy -check -top sar_logic; proc; check -assert"

# generated sources, committed with their generators
generate:
	$(PYTHON) cells/cdac_gen.py cells/cdac.spice
	$(PYTHON) rtl/sar_k_gen.py cells/cdac.spice --out rtl/sar_k_pkg.sv

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q

signoff: rtl
	signoff run signoff/adc.toml

test: rtl pytest signoff

# the eight conversions at the typical corner
convert: rtl
	signoff sim signoff/adc.toml convert --corner tt

clean:
	rm -rf build
