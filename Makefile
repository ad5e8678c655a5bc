# ==============================================================================
# Makefile                  hodpulse build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
SIGNOFF ?= signoff
export TMPDIR := /tmp

.PHONY: all tables test pytest loop loop-runs signoff ci clean

all: test

-include rtl.mk

# ------------------------------------------------------------------------------
# Sizing tables (committed, regenerate after a kit change)
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) sizing/tables.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

test: pytest logic-test reset-test rtl-synth

# ------------------------------------------------------------------------------
# Closed loop at one corner
# ------------------------------------------------------------------------------
loop:
	$(PYTHON) bench/loop.py --whole --corner $(CORNER) --dir build/loop/$(CORNER)
	@echo "lock transient: build/loop/$(CORNER)/lock_transient.png"

loop-runs:
	$(PYTHON) bench/loop.py --corner $(CORNER) --dir build/loop-runs/$(CORNER)
	@echo "lock transient of the settling run: build/loop-runs/$(CORNER)/lock_transient.png"

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff:
	$(SIGNOFF) run signoff/hodpulse.toml

ci: test signoff

clean:
	rm -rf build sim_build results.xml
