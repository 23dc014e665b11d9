# ==========================================================================
# Makefile   goshrx build, design runs and sign-off
# ==========================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps gmid reach layout extract layout-plot run test unit signoff sim crossed fit plots clean

all: gmid layout extract

# Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# gm/ID tables
gmid: deps
	$(PYTHON) tools/gmid.py --out build/gmid --png doc/gmid.png

# model reach study
reach: deps
	$(PYTHON) tools/reach.py

# drawn core: build/gds/goshrx_lna.gds and goshrx_hpf1.gds, and their plots in doc/
layout: deps
	$(PYTHON) layout/goshrx_core.py

# extracted core for the benches: Magic's flat netlist, then its parallel
# fingers merged into one device each (the cells' extracted key)
extract: layout
	$(SIGNOFF) extract signoff/goshrx_lna.toml
	$(SIGNOFF) extract signoff/goshrx_hpf1.toml
	@for cell in goshrx_lna goshrx_hpf1; do \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice; \
	done

layout-plot: deps
	$(PYTHON) layout/goshrx_core.py --png doc

# main job: the function bench at the typical corner
run: deps extract
	$(SIGNOFF) sim signoff/goshrx.toml func --corner tt

# tests: unit tests, then every sign-off configuration whole
test: unit signoff

unit: deps
	$(PYTHON) -m pytest -q

signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# generated design files: model parameters
fit: deps extract
	$(PYTHON) tools/fit_model.py

# datasheet plots: the grid tables of the last sign-off run (make test
# first) and the curves bench, which CI does not run, at the three corners
plots: deps extract
	$(SIGNOFF) sim signoff/goshrx.toml curves --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/curves
	$(PYTHON) tools/plot_datasheet.py --run build/signoff/goshrx/spec --run build/curves/spec

# one bench at one corner while designing: make sim BENCH=ac CORNER=tt
BENCH  ?= ac
CORNER ?= tt
sim: deps extract
	$(SIGNOFF) sim signoff/goshrx.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossed corners, outside CI; the
# design notes record the results
CROSSED := ss_hot_low,ff_cold_low,ff_hot_low,ss_passive_bcs,ff_passive_wcs
crossed: deps extract
	$(SIGNOFF) sim signoff/extra/crossed.toml ref start ac psrr stab hpass states headroom power model trim grid \
	  --corner $(CROSSED) --samples 0 -j 4 --out build/crossed

clean:
	rm -rf build
