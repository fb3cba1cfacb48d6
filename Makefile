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

# the verdict is signoff's exit status; the pending list is printed either way
signoff: all
	@mkdir -p build
	@$(SIGNOFF) run $(CONFIG) > build/signoff.log 2>&1; status=$$?; \
	  cat build/signoff.log; \
	  echo "pending items (signoff/pending):"; \
	  grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; \
	  exit $$status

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
