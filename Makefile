# ---------------------------------------------------------------- Makefile
# Build, typical results and tests of Mulvira

PYTHON  ?= python3
CORNERS := tt ss_cold ss_hot ff_cold
TABLES  := $(CORNERS:%=build/tables/%.tsv)
BENCHES := ac noise isolation stability headroom function
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES  := trsw lna1 bias
DRAWN   := $(LEAVES) core
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

export TMPDIR ?= /tmp

# installed once into the Python that runs the scripts; the stamp names it
PACKAGES := build/packages.stamp

.PHONY: all packages rtl logic flow tables sizing budget typical txpower yield layout drc lvs plot plots test pytest signoff clean

all: rtl tables sizing budget typical

# ---------------------------------------------------------------- Python packages
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -c "import sys; print(sys.executable)" > $@

# ---------------------------------------------------------------- decoder
rtl: build/rtl/trx_ctrl.spice

build/rtl/trx_ctrl.spice: rtl/trx_ctrl.sv rtl/synth.tcl mulvira/netlist.py mulvira/spice.py $(PACKAGES)
	$(PYTHON) -m mulvira.netlist rtl/trx_ctrl.sv $@

logic: $(PACKAGES)
	$(PYTHON) -m mulvira.logic

flow: $(PACKAGES)
	$(PYTHON) -m mulvira.flow

# ---------------------------------------------------------------- design scripts
tables: $(TABLES)

$(TABLES) &: mulvira/tables.py mulvira/spice.py signoff/mulvira.limits.toml $(PACKAGES)
	$(PYTHON) -m mulvira.tables

sizing: rtl $(TABLES)
	$(PYTHON) -m mulvira.sizing --corner tt --width 159.6
	$(PYTHON) -m mulvira.sizing --split

budget: $(PACKAGES)
	$(PYTHON) -m mulvira.budget

# ---------------------------------------------------------------- layout
layout: build/layout/core.gds

build/layout/devices.gds: layout/devices.py layout/netlist.py $(LEAVES:%=blocks/%.spice) $(PACKAGES)
	rm -f $@ build/layout/devices.json
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=build/layout -r layout/devices.py 2>&1 \
	  | grep -v 'Box.destroy'; test -s $@

build/layout/core.gds: build/layout/devices.gds layout/core.py layout/netlist.py $(LEAVES:%=blocks/%.spice)
	$(PYTHON) layout/core.py --out build/layout

# each target runs every cell, then fails if any cell failed
drc: layout
	@status=0; for cell in $(DRAWN); do \
	  $(PYTHON) layout/check.py drc $$cell || status=1; \
	done; exit $$status

lvs: layout
	@status=0; for cell in $(DRAWN); do \
	  $(PYTHON) layout/cdl.py $$cell build/lvs/$$cell.cdl && \
	  $(PYTHON) layout/check.py lvs $$cell || status=1; \
	done; exit $$status

plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=build/layout/core.gds -rd out=doc/layout-core.png \
	  -r layout/plot.py 2>&1 | grep -v 'Box.destroy'; test -s doc/layout-core.png

# ---------------------------------------------------------------- typical corner
typical: rtl layout
	@set -e; for bench in $(BENCHES); do \
	  signoff sim signoff/mulvira.toml $$bench --corner tt --samples 0 \
	    --out build/typical/$$bench > build/typical-$$bench.log 2>&1 \
	    || { cat build/typical-$$bench.log; exit 1; }; \
	  head -n 1 build/typical-$$bench.log; \
	done

# ---------------------------------------------------------------- transmit level
# Kept out of sign-off: one corner takes several minutes of transient.
txpower: rtl layout
	$(PYTHON) -m mulvira.txpower run tt ss_hot

# ---------------------------------------------------------------- yield
# Kept out of sign-off: 120 runs of the model bench, one at a time, take nearly two hours.
yield: rtl layout
	$(PYTHON) -m mulvira.montecarlo

# ---------------------------------------------------------------- datasheet plots
# Kept out of sign-off: the two-tone runs at tt take several minutes.
# The yield picture needs build/yield/samples.npz from make yield.
plots: rtl layout plot
	$(PYTHON) -m mulvira.plots

# ---------------------------------------------------------------- tests and sign-off
test: pytest drc lvs signoff

pytest: rtl tables
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
