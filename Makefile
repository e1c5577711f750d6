# LODSAH build and test

PYTHON ?= python3
JOBS ?= 2
CONFIG = signoff/lodsah.toml
CONFIGS = signoff/lodsah.toml signoff/ota_core.toml
SIM_DIR = build/signoff/lodsah.sim.sfdr/spec/sfdr/tt

.PHONY: all gmid fixtures sim test pytest signoff crossings clean layout

all: gmid fixtures

# gm/ID tables for the four device flavours
gmid:
	$(PYTHON) -m lodsah.gmid --out build/gmid --jobs $(JOBS)

# probed copy of the top cell and starting values for the loop testbenches
fixtures:
	$(PYTHON) -m lodsah.probed_netlist
	$(PYTHON) -m lodsah.nodeset_fixture

# OTA core GDS for Magic and KLayout DRC, LVS and extraction
layout:
	$(PYTHON) layout/ota_core.py --out build/gds/ota_core.gds

# whole S/H at tt, SFDR and spectrum
sim:
	signoff sim $(CONFIG) sfdr --corner tt --samples 0
	mkdir -p doc/figures
	SIGNOFF_DIR=$(SIM_DIR) $(PYTHON) -m lodsah.post_sfdr --start 5e-6 --cm-vector 2 --png doc/figures/spectrum_tt.png

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, even when an earlier one fails
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
