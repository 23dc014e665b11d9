# ==========================================================================
# Makefile   goshrx build, design runs and sign-off
# ==========================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps gmid reach layout layout-plot run test unit signoff sim fit plots clean

all: gmid reach layout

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

layout-plot: deps
	$(PYTHON) layout/goshrx_core.py --png doc

# main job: the function bench at the typical corner
run: deps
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

# generated design files: model parameters, datasheet curves
fit: deps
	$(PYTHON) tools/fit_model.py

plots: deps
	$(PYTHON) tools/plot_datasheet.py

# one bench at one corner while designing: make sim BENCH=ac CORNER=tt
BENCH  ?= ac
CORNER ?= tt
sim:
	$(SIGNOFF) sim signoff/goshrx.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
