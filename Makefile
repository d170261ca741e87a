# SAR ADC macro: logic build, generated sources, tests and sign-off

PYTHON ?= python3
BUILD := build/rtl
RTL := rtl/sar_k_pkg.sv rtl/sar_logic.sv

.PHONY: all rtl generate kpackage test pytest signoff convert setup clean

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

# K measured on the core at tt, then the logic's package from it
K_RUN ?= signoff sim signoff/adc.toml k --corner tt on the extracted cdac drawn by layout/cdac.py, with both samplers
K_LOG := build/signoff/adc.sim.k/spec/k/tt/command.log
# The testbench's own row fails while the package is stale, so its exit status is
# not used here; the generator fails if the run printed no K.
kpackage:
	-signoff sim signoff/adc.toml k --corner tt
	$(PYTHON) rtl/sar_k_gen.py $(K_LOG) --run "$(K_RUN)" --out rtl/sar_k_pkg.sv

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q

signoff: rtl gds
	signoff run signoff/cdac.toml
	signoff run signoff/comparator.toml
	signoff run signoff/adc.toml

test: rtl rules pytest signoff

# the eight conversions at the typical corner
convert: rtl gds
	signoff sim signoff/adc.toml convert --corner tt

clean:
	rm -rf build

# drawn cdac and comparator, and the project's own rule check; PYTHON_EXE is a python with KLayout's module.
# The comparator places the kit's PCells, which load only in KLayout itself.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: gds rules

gds:
	@"$(KLAYOUT_PYTHON)" -c "import klayout.db" 2>/dev/null || { echo "gds: no python with klayout.db (PYTHON_EXE='$(KLAYOUT_PYTHON)')" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/cdac.py build/gds/cdac.gds
	KLAYOUT_PATH="$(KLAYOUT_TECH)" $(KLAYOUT) -zz -r layout/comparator.py -rd output=build/gds/comparator.gds

rules: gds
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/cdac.gds
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/comparator.gds

# Block testbenches at the crossings of the specification's ranges, outside CI.
# Each block's shortest testbench runs once at each crossing corner, and the
# results, failures too, go into doc/crossings.md.
CROSSINGS := ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := sampler comparator comparator_noise dac_driver vcm_source k

.PHONY: crossings
crossings: rtl gds
	mkdir -p build/crossings
	-signoff sim crossings/adc.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/adc > build/crossings/adc.log 2>&1
	$(PYTHON) crossings/report.py --notes crossings/notes.md --out doc/crossings.md \
		--section "Block testbenches" "signoff sim crossings/adc.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0" build/crossings/adc.log

# Datasheet plots and figure table from the build folder of a whole signoff run,
# e.g. make datasheet RUN="CI run on a fresh clone of commit abc1234" RUN_BUILD=/path/to/build
RUN_BUILD ?= build
DATASHEET_STAGE := build/datasheet

.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the run, RUN=\"...\"" >&2; exit 1; }
	mkdir -p $(DATASHEET_STAGE)
	iverilog -g2012 -Wall -o $(DATASHEET_STAGE)/timing.vvp rtl/sar_k_pkg.sv rtl/sar_logic.sv doc/timing_tb.sv
	cd $(DATASHEET_STAGE) && vvp -n timing.vvp > timing.log
	$(PYTHON) doc/datasheet.py --build "$(RUN_BUILD)" --run "$(RUN)" \
		--vcd $(DATASHEET_STAGE)/timing.vcd --stage $(DATASHEET_STAGE)

# the logic's testbench and reset test in Icarus, and its pass through the stock ORFS flow into build/flow
.PHONY: logic flow

logic:
	$(PYTHON) benches/logic.py logic
	$(PYTHON) benches/logic.py reset

flow:
	$(PYTHON) benches/flow.py

# real-number model with the logic, for Icarus
MODEL_SOURCES := $(RTL) model/adc_model.sv model/model_tb.sv

.PHONY: model
model: build/model/model.vvp

build/model/model.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)
