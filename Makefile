# ============================================================================
# Makefile : DROQ simulations, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps sim test pytest signoff unboosted margins clean

all: test

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

sim: deps
	signoff sim signoff/droq.toml wakeup --corner typical --samples 0

unboosted: deps
	signoff sim runs/unboosted.toml unboosted --corner typical --samples 0
	signoff sim runs/unboosted.toml unboosted --corner slow_cold --samples 0
	signoff sim runs/unboosted.toml unboosted --corner fast_hot --samples 0

margins:
	signoff sim runs/core_margins.toml core_margins --corner slow_cold --samples 0 --schematic

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(RUNS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
