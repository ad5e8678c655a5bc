# ==============================================================================
# Makefile                  hodpulse build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
SIGNOFF ?= signoff
export TMPDIR := /tmp

.PHONY: all tables test pytest loop loop-runs tune fine tuning-curves injection signoff ci clean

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
# Tuning at one corner, and the tuning curves at three
# ------------------------------------------------------------------------------
tune:
	$(PYTHON) bench/tune.py --corner $(CORNER) --dir build/tune/$(CORNER)

fine:
	$(PYTHON) bench/fine.py --corner $(CORNER) --dir build/fine/$(CORNER)

tuning-curves:
	$(PYTHON) bench/tune.py --every-band --corner tt --dir build/tuning-curves/tt & \
	$(PYTHON) bench/tune.py --every-band --corner slow --dir build/tuning-curves/slow & \
	$(PYTHON) bench/tune.py --every-band --corner fast --dir build/tuning-curves/fast & \
	wait
	$(PYTHON) bench/tuning_plot.py tt=build/tuning-curves/tt slow=build/tuning-curves/slow \
	    fast=build/tuning-curves/fast --out doc/tuning_curves.png \
	    --title "every band at GAIN's code, schematic (make tuning-curves)"

# ------------------------------------------------------------------------------
# Injection at one corner, at the width code after reset (CODES=0,1,2,3 sweeps)
# ------------------------------------------------------------------------------
CODES ?=
injection:
	$(PYTHON) bench/injection_beta.py --corner $(CORNER) --dir build/injection/$(CORNER) \
	    $(if $(CODES),--codes $(CODES))

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff:
	$(SIGNOFF) run signoff/hodpulse.toml

ci: test signoff

clean:
	rm -rf build sim_build results.xml
