# ============================================================================
# Makefile : DROQ simulations, tests and sign-off
# ============================================================================

PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps sim test pytest signoff unboosted crossings first-power-up margins preset records datasheet layout model plot-layout clean
.PHONY: dac-logic dac-flow

all: test

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

sim: deps layout
	signoff sim signoff/droq.toml wakeup --corner typical --samples 0

unboosted: deps layout
	signoff sim runs/unboosted.toml unboosted --corner typical --samples 0
	signoff sim runs/unboosted.toml unboosted --corner slow_cold --samples 0
	signoff sim runs/unboosted.toml unboosted --corner fast_hot --samples 0

crossings: deps layout
	signoff sim runs/crossings.toml cdta_loop detector agc_block bias_block wakeup -j 2 --out build/crossings

first-power-up: deps layout
	signoff sim runs/first_power_up.toml electrode_charge --corner typical -j 1 --out build/first_power_up/charge
	signoff sim runs/first_power_up.toml first_power_up --corner typical --at electrode_v=0,0.6,0.9 -j 2 --out build/first_power_up/wakeup

margins:
	signoff sim runs/core_margins.toml core_margins --corner slow_cold --samples 0 --schematic

preset: deps
	signoff sim runs/agc_preset.toml agc_preset --samples 0 --at temp=-20,85 --at vdd=1.62,1.98 -j 2 --out build/agc_preset/crossings
	signoff sim runs/agc_preset.toml agc_preset --corner typical --samples 30 -j 2 --out build/agc_preset/mismatch

# model records at the three corners, written to build/records
records: deps layout model
	signoff sim runs/records.toml records --samples 0 -j 1 --out build/records/runs

# Transistor runs and model records behind the datasheet plots. The DAC's
# netlist is held out of these sources, so its code sweep is named by hand:
# make datasheet CODE_SWEEP="RUN_FOLDER COMMIT".
CODE_SWEEP ?=

datasheet: deps layout model records
	rm -rf build/datasheet
	mkdir -p build/datasheet
	git rev-parse --short HEAD > build/datasheet/commit.txt
	ln -s ../records build/datasheet/records
	signoff sim signoff/droq.toml wakeup --corner typical --samples 0 -j 2 --out build/datasheet/wakeup
	signoff sim runs/unboosted.toml unboosted --samples 0 -j 3 --out build/datasheet/unboosted
	@# rows read at temperatures they are not set for, so a miss here is no failure;
	@# the plot script fails on any run that gave no figure
	-signoff sim signoff/droq.toml wakeup --samples 0 --at temp=-20,5,27,55,85 -j 8 --out build/datasheet/temperature
	$(PYTHON) scripts/plot_datasheet.py build/datasheet doc $(CODE_SWEEP)
	$(MAKE) plot-layout

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

# compiled on every call, so a sign-off never runs a stale model
model:
	mkdir -p build/model
	openvaf models/droq.va -o build/model/droq.osdi > build/model/openvaf.log 2>&1 \
		|| { cat build/model/openvaf.log; exit 1; }
	@test -s build/model/droq.osdi

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout:
	mkdir -p build/layout
	rm -f build/layout/droq_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/droq_core.tcl < /dev/null \
		> build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/droq_core.gds || { tail -20 build/layout/magic.log; exit 1; }

plot-layout: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/droq_core.gds \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/droq_core_layout.png

# ----------------------------------------------------------------------------
# Frequency DAC code register
# ----------------------------------------------------------------------------

dac-logic:
	bash scripts/dac_logic.sh

dac-flow:
	bash scripts/dac_flow.sh

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@for config in $(RUNS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
