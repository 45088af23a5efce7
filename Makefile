# ------------------------------------------------------------------------------
# Makefile : ORMA tables, tests, block benches and sign-off
# ------------------------------------------------------------------------------

VENV     := .venv
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/orma.toml
CORNERS  := tt,ss_hot,ss_cold,ff_cold
JOBS     ?= $(shell nproc)
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all signoff test tables blocks plots layout extract layout-plot clean

all: signoff

# python environment
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# sizing tables
tables: build/tables/gmid.csv

build/tables/gmid.csv: orma/tables.py signoff/orma.limits.toml $(VENV)/done
	JOBS=$(JOBS) $(PYTHON) -m orma.tables build/tables

# measurement tests
test: $(VENV)/done
	$(PYTHON) -m unittest discover -s tests -v

# sign-off of every configuration
signoff: tables extract $(VENV)/done
	signoff run $(CONFIG) -j $(JOBS)
	signoff run signoff/orma_core.toml -j $(JOBS)

# block benches at every corner, recorded in build/blocks.txt
blocks: $(VENV)/done
	mkdir -p build
	signoff sim $(CONFIG) predriver input switch rail --corner $(CORNERS) -j $(JOBS) | tee build/blocks.txt

# datasheet plots from the last sign-off run
plots: $(VENV)/done
	$(PYTHON) -m orma.plots

# drawn core: GDS, merged extraction and picture
LAYOUT := build/layout/orma_core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/orma_core.py layout/devices.py layout/pcells.py $(VENV)/done
	mkdir -p build/layout
	$(PYTHON) layout/orma_core.py $@

extract: $(LAYOUT) layout/merge.py
	signoff extract signoff/orma_core.toml orma_core
	$(PYTHON) layout/merge.py build/extracted/orma_core.spice build/layout/orma_core.merged.spice

layout-plot: doc/layout.png

doc/layout.png: $(LAYOUT) layout/plot.py
	$(PYTHON) layout/plot.py $(LAYOUT) $@

clean:
	rm -rf build $(VENV)
