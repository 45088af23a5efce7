# ------------------------------------------------------------------------------
# Makefile : ORMA tables, tests, block benches and sign-off
# ------------------------------------------------------------------------------

VENV     := .venv
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/orma.toml
CORNERS  := tt,ss_hot,ss_cold,ff_cold
CROSSED  := signoff/crossed/orma_crossed.toml
CROSSED_CORNERS := ff_hot_lv,ss_cold_hv,sf_hot_lv,sf_cold_hv,fs_hot_lv,fs_cold_hv,ss_bcs_hot,ss_bcs_cold,ff_wcs_cold,ff_wcs_hot
JOBS     ?= $(shell nproc)
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all signoff test tables blocks ripple-sweep crossed plots layout extract layout-plot \
	rules antenna em rc leakage testbench clean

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

# ripple from 1 to 30 MHz at every corner, in build/ripple_sweep.txt
# A failed run stays in the table as failed, so the make target still succeeds.
# The carrier is the upper band edge, where the locked spur row read its worst
# figure in the recorded CI run; SWEEP_FC=2.402e9,2.480e9 adds the lower edge.
SWEEP_FC ?= 2.480e9

ripple-sweep: extract $(VENV)/done
	mkdir -p build
	-signoff sim $(CONFIG) ripple --corner $(CORNERS) --at fripple=1e6,3e6,10e6,30e6 --at fc=$(SWEEP_FC) \
		-j $(JOBS) --out build/ripple_sweep > build/ripple_sweep.log
	$(PYTHON) -m orma.post sweep build/ripple_sweep/spec/ripple | tee build/ripple_sweep.txt

# block, power and ripple benches at the crossed corners, in build/crossed.txt
# The power bench runs at both band edges, the ripple bench at the upper one
# (see SWEEP_FC).
CROSSED_RIPPLE_FC ?= 2.480e9

crossed: extract $(VENV)/done
	mkdir -p build
	-signoff sim $(CROSSED) predriver input switch rail --corner $(CROSSED_CORNERS) -j $(JOBS) \
		--out build/crossed_blocks > build/crossed.txt
	-signoff sim $(CROSSED) power --corner $(CROSSED_CORNERS) --at fc=2.402e9,2.480e9 -j $(JOBS) \
		--out build/crossed_power >> build/crossed.txt
	-signoff sim $(CROSSED) ripple --corner $(CROSSED_CORNERS) --at fc=$(CROSSED_RIPPLE_FC) -j $(JOBS) \
		--out build/crossed_ripple >> build/crossed.txt
	cat build/crossed.txt

# datasheet plots from the last sign-off run and the drawn core
plots: layout-plot $(VENV)/done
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

# two of the kit's rules that the sign-off's DRC deck does not judge in full,
# Mn.e beside wide lines and LU.b for each part of a diffusion, in
# build/rules.txt; CI runs it
rules: $(LAYOUT) $(VENV)/done
	mkdir -p build
	$(PYTHON) layout/rules.py $(LAYOUT) orma_core build/rules.txt

# kit antenna deck on the drawn core, one thread, in build/antenna.txt
antenna: $(LAYOUT) $(VENV)/done
	$(PYTHON) layout/antenna.py $(LAYOUT) orma_core build/antenna build/antenna.txt

# Electromigration table in build/em.txt: mean currents of the schematic core
# in the whole circuit at ff_cold, 2.402 GHz, high range, against the straps
# and cuts that the layout script lists.
RC_CONFIG := signoff/rc/orma_rc.toml

em: $(LAYOUT) $(VENV)/done
	rm -rf build/em_sim
	signoff sim $(RC_CONFIG) em --corner ff_cold --at fc=2.402e9 --schematic -j 1 --out build/em_sim
	$(PYTHON) layout/em.py build/layout/straps.json build/em_sim build/em.txt

# Power bench on the core extracted with resistance, fingers merged, against
# the merged capacitance-only netlist at the same points, in build/rc.txt.
# signoff extract on the resistance configuration writes build/extracted, so
# the capacitance-only extraction is made again after it. A
# missed row of signoff/orma.toml ends its sim with an error, so neither sim
# stops the target; rc.py fails on any run that is missing.
RC_JOBS    ?= 2
RC_CORNERS ?= tt,ss_hot
RC_FC      ?= 2.402e9,2.480e9

RC_NETLIST := build/layout/orma_core.rc.merged.spice

$(RC_NETLIST): $(LAYOUT) layout/merge.py
	signoff extract signoff/rc/orma_core_rc.toml orma_core
	$(PYTHON) layout/merge.py --rc build/extracted/orma_core.spice $@
	signoff extract signoff/orma_core.toml orma_core

rc: extract $(RC_NETLIST) $(VENV)/done
	rm -rf build/rc_power build/c_power
	-signoff sim $(RC_CONFIG) power --corner $(RC_CORNERS) --at fc=$(RC_FC) -j $(RC_JOBS) --out build/rc_power
	-signoff sim $(CONFIG) power --corner $(RC_CORNERS) --at fc=$(RC_FC) --samples 0 -j $(RC_JOBS) --out build/c_power
	$(PYTHON) layout/rc.py build/rc_power build/c_power build/rc.txt

# standby current of every device of the schematic orma_en, in build/leakage.txt
LEAKAGE_CORNER ?= tt

leakage: $(VENV)/done
	$(PYTHON) -m orma.leakage $(LEAKAGE_CORNER) build/leakage.txt

# Plain ngspice testbench at the locked corners, in build/testbench.txt
# Each corner runs testbench/orma_en_tb.sp in build/testbench/CORNER, where
# the corner.inc written here is read before the deck's own. CORE=extracted
# simulates build/layout/orma_core.merged.spice and is the default once that
# file exists; CORE=schematic simulates circuits/orma_core.spice. At most
# TB_JOBS runs of one thread each share the machine.
TB_CORNERS := tt ss_hot ss_cold ff_cold
TB_JOBS    ?= 3
TB_DECK    := $(abspath testbench/orma_en_tb.sp)
MERGED     := build/layout/orma_core.merged.spice
CORE       ?= $(if $(wildcard $(MERGED)),extracted,schematic)

testbench: $(VENV)/done
	rm -rf build/testbench build/testbench.txt build/testbench.part
	$(MAKE) --no-print-directory -j $(TB_JOBS) $(TB_CORNERS:%=build/testbench/%/ngspice.log)
	$(PYTHON) -m orma.testbench table build/testbench $(TB_CORNERS) > build/testbench.part
	mv build/testbench.part build/testbench.txt
	cat build/testbench.txt

build/testbench/%/ngspice.log: testbench/orma_en_tb.sp $(VENV)/done
	mkdir -p $(@D)
	$(PYTHON) -m orma.testbench header $* $(CORE) $(MERGED) > $(@D)/corner.inc
	cd $(@D) && ngspice -b -o ngspice.part $(TB_DECK) > ngspice.out 2>&1 || { tail -n 20 ngspice.part; exit 1; }
	mv $(@D)/ngspice.part $@

layout-plot: doc/layout.png

doc/layout.png: $(LAYOUT) layout/plot.py
	$(PYTHON) layout/plot.py $(LAYOUT) $@

clean:
	rm -rf build $(VENV)
