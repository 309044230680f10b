# ============================================================================
# Makefile : DROQ simulations, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest signoff unboosted crossings clean

all: test

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

sim:
	signoff sim signoff/droq.toml wakeup --corner typical

unboosted:
	signoff sim signoff/droq.toml unboosted --corner typical
	signoff sim signoff/droq.toml unboosted --corner slow_cold
	signoff sim signoff/droq.toml unboosted --corner fast_hot

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(RUNS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
