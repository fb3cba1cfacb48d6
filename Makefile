# leyline-tdc build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tdc.toml

.PHONY: all decks check-decks test pytest signoff sim timing sizing clean

all: ctrl check-decks

include rtl/ctrl.mk

# generated benches
decks:
	$(PYTHON) scripts/make_frame_decks.py

check-decks:
	$(PYTHON) scripts/make_frame_decks.py --check

# tests and sign-off, as CI runs them
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)
	@echo "pending items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true

# a short input sweep of the whole converter at typical, plotted
sim: all
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt
	$(PYTHON) scripts/plot_sweep.py build/signoff/tdc.sim.sweep/spec/sweep/tt/run.log build/sweep_tt.png

# per-stage grant path against the wait, and D - P skew, at tt and ss_cold
timing:
	$(SIGNOFF) sim $(CONFIG) stage_timing --corner tt
	$(SIGNOFF) sim $(CONFIG) stage_timing --corner ss_cold

clean:
	rm -rf build
