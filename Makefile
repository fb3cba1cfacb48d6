# leyline-tdc build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tdc.toml

.PHONY: all decks check-decks layout layout-png test pytest signoff sim timing kick crossings datasheet clean

all: ctrl check-decks layout

include rtl/ctrl.mk

# generated benches
decks:
	$(PYTHON) scripts/make_frame_decks.py

check-decks:
	$(PYTHON) scripts/make_frame_decks.py --check

# the drawn core and its leaf cells, drawn into build/gds and never committed
LAYOUT_CELLS := tdc_unit tdc_wait tdc_mutex tdc_steer tdc_stage8

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/draw.py
	$(PYTHON) layout/draw.py $* --out build/gds

# the picture of the stage in the docs, outside CI; needs a Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout-png: build/gds/tdc_stage8.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< doc/stage8.png

# tests and sign-off, as CI runs them
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each whole; the verdict is signoff's exit status, and
# the pending list is printed either way
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/signoff.$$name.log 2>&1 || status=1; \
	  cat build/signoff.$$name.log; \
	done; \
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

# the step on VBN during a full-scale path, with its first and last unit delays
kick:
	$(SIGNOFF) sim $(CONFIG) kick --corner tt
	$(SIGNOFF) sim $(CONFIG) kick --corner ss_cold

# the shortest bench of each block at the crossings of the corner ranges, outside CI
CROSSINGS := ff_hot_low ss_passive_low ff_passive_high
CROSSING_BENCHES := settle stage_timing lsb offset

crossings: all
	@mkdir -p build/crossings
	@failed=0; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || failed=1; \
	  echo "== $$corner"; grep -E '^(row|[a-z_]+ [a-z_]+:)' build/crossings/$$corner.log; \
	done; exit $$failed

# datasheet table and curves from the last sign-off run; COMMIT=<hash> names the commit it ran on
datasheet:
	$(PYTHON) scripts/datasheet.py $(if $(COMMIT),--commit $(COMMIT))

clean:
	rm -rf build
