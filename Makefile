# FoyRMS flow
CONFIG := signoff/foyrms.toml
CORNER := typical
BENCH := loop_sine

# Every recipe, and the bench scripts that signoff starts from them, runs in our own Python.
VENV := build/venv
PACKAGES := pytest numpy gdstk
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all test sim signoff loop bandwidth mismatch mismatch-crest mismatch-split forced-drains crossings ci clean layout layout-png extract lvs-standin kit-rules model datasheet venv

all: test signoff

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

test: venv
	python3 -m pytest -q tests

# one bench at one corner while designing, e.g. make sim BENCH=headroom CORNER=slow_cold
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the loop at typical, 20 uA rms, on the drawn core
loop: venv model extract
	signoff sim $(CONFIG) loop_sine --corner typical --at irms=20u --samples 0

# loop_fast from 10 kHz to 2 MHz at 4, 20 and 40 uA rms, typical, into doc/bandwidth.md (outside CI)
bandwidth: venv model extract
	python3 benches/bandwidth.py

# 300 mismatch seeds at 20 uA rms, typical: too long for CI, its result is in the design failures
mismatch: venv
	signoff sim $(CONFIG) loop_sine --corner typical --at irms=20u --samples 300

# the same at 30 seeds in crest mode, recorded in the datasheet
mismatch-crest: venv
	signoff sim $(CONFIG) loop_sine --corner typical --at irms=20u --at crest=1 --samples 30

# the mismatch sigma with one device group at a time, 30 seeds each
mismatch-split: venv
	python3 benches/mismatch_split.py 30

# the DC transfer with XPG's and M2's drains forced to their mates, schematic, three corners
forced-drains: venv
	python3 benches/forced_drains.py

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := slow_hot_low fast_hot_low fast_cold_high slow_cold_bcs fast_hot_wcs
crossings: extract venv
	status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in sqdiv_dc lpf powerdown startup; do \
	        signoff sim crossings/foyrms_crossings.toml $$bench --corner $$corner || status=1; \
	    done; \
	    signoff sim crossings/foyrms_crossings.toml local_loops --corner $$corner --at irms=4u,40u || status=1; \
	    signoff sim crossings/foyrms_crossings.toml loop_sine --corner $$corner --at irms=4u,20u,40u --samples 0 || status=1; \
	done; \
	exit $$status

signoff: model venv
	signoff run $(CONFIG)

# the Verilog-A model, compiled for ngspice's OSDI
model: build/model/foyrms.osdi

build/model/foyrms.osdi: model/foyrms.va
	mkdir -p build/model
	openvaf $< -o $@

# the datasheet's plots, from runs at the three corners and loop_fast up to 2 MHz at typical (about half an hour on 8 cores)
datasheet: model layout-png extract
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install --quiet numpy matplotlib
	build/plotenv/bin/python doc/plots.py

ci:
	.ci/run

# the drawn blocks, each by its own script with gdstk (the GDS stays in build/)
DRAWN := foyrms_sqdiv foyrms_mirror foyrms_v2gen foyrms_lpf foyrms_pdown
# drawn blocks whose schematic holds isolbox lines, which signoff's LVS cannot read
ISOLATED := foyrms_sqdiv foyrms_mirror

layout: venv
	set -e; for cell in $(DRAWN); do python3 layout/$$cell.py; done

# KLayout renders the picture, so this runs in the EDA Python
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py

# Magic's netlist of each drawn block, its fingers merged, plus its isolated wells
extract: layout venv
	set -e; for cell in $(DRAWN); do python3 layout/extract_isolbox.py $$cell; done

# LVS against the schematic less its isolbox lines, and the wells counted against them
lvs-standin: layout venv
	set -e; for cell in $(ISOLATED); do python3 layout/lvs_standin.py $$cell; done

# latch-up tie distance and wide-line spaces of each drawn block, for the datasheet
kit-rules: layout venv
	set -e; for cell in $(DRAWN); do echo "$$cell:"; python3 layout/kit_rules.py build/gds/$$cell.gds; done

clean:
	rm -rf build spec
