# LODSAH build and test

PYTHON ?= python3
JOBS ?= 2
CONFIG = signoff/lodsah.toml
CONFIGS = signoff/lodsah.toml signoff/ota_core.toml
SIM_DIR = build/signoff/lodsah.sim.sfdr/spec/sfdr/tt
SIM_WAVE = sfdr_wave.txt
CROSSINGS_CONFIG = bench/crossings.toml
CROSSINGS_DIR ?= build/crossings
CROSSINGS_BENCHES = switch mrgc_op ota_ac bias_op cm_loop clock_skew
CROSSINGS_CORNERS ?= $(shell $(PYTHON) -m lodsah.crossings_table --config $(CROSSINGS_CONFIG) --list-corners)
CONDITION_DIR ?= build/condition_skews
CONDITION_CORNERS = fast_n_slow_p_cold_1v62,fast_n_slow_p_cold_1v98,fast_n_slow_p_typical,fast_n_slow_p_hot_1v62,fast_n_slow_p_hot_1v98,slow_n_fast_p_cold_1v62,slow_n_fast_p_cold_1v98,slow_n_fast_p_typical,slow_n_fast_p_hot_1v62,slow_n_fast_p_hot_1v98
DATASHEET_CONFIG = bench/datasheet.toml
DATASHEET_DIR ?= build/datasheet
DATASHEET_CORNERS = tt ss_cold ss_hot ff_hot
SCHEMATIC_DIR ?= build/schematic
SCHEMATIC_BENCHES = model_check startup sfdr model settling hold_loop cm_loop mrgc_loops mrgc_condition ota_ac mrgc_op bias_op switch rout
SETTLING_RUN ?= build/signoff/lodsah/spec/settling/tt
SFDR_RUN ?= build/signoff/lodsah/spec/sfdr/tt
MODEL_RUN ?= build/signoff/lodsah/spec/model/tt
# the run that left the folders above; name its commit, for example RUN_SOURCE="signoff run at commit abc1234"
RUN_SOURCE ?= signoff run in build/signoff/lodsah

CONVERGENCE_DIR ?= build/convergence/runs

.PHONY: all gmid fixtures sim test pytest signoff extracted noise-factors crossings datasheet-runs datasheet-plots datasheet-spectra datasheet-table condition-skews cm-sensitivity sfdr-convergence sfdr-convergence-large schematic-runs clean layout

all: gmid fixtures

# gm/ID tables for the four device flavours
gmid:
	$(PYTHON) -m lodsah.gmid --out build/gmid --jobs $(JOBS)

# channel-noise factor S_id/(4kT gm) of each device kind of the OTA core at its operating point, tt and ff_hot
noise-factors:
	$(PYTHON) -m lodsah.noise_factor --corners tt,ff_hot --jobs $(JOBS) --work build/noise_factor

# probed copy of the top cell and starting values for the loop testbenches
fixtures:
	$(PYTHON) -m lodsah.flat_core
	$(PYTHON) -m lodsah.probed_netlist
	$(PYTHON) -m lodsah.nodeset_fixture

# OTA core GDS for Magic and KLayout DRC, LVS and extraction
layout:
	$(PYTHON) layout/ota_core.py --out build/gds/ota_core.gds

# Magic's extraction of the drawn core, with the fingers of each device merged for the benches
extracted: layout
	signoff extract signoff/ota_core.toml ota_core -D merged=
	$(PYTHON) -m lodsah.merge_fingers build/extracted/ota_core.spice --out build/extracted/ota_core_merged.spice

# whole S/H at tt, SFDR and spectrum
# make test judges the rows, so a missed row does not stop the figures and the plot here; a run that
# left no waveform does. The old waveform goes first, so that a stale one cannot stand in for the run.
sim: extracted
	rm -f $(SIM_DIR)/$(SIM_WAVE)
	signoff sim $(CONFIG) sfdr --corner tt --samples 0 \
	  || echo "sim: signoff sim exited with $$?, so a row was missed or the run failed; make test judges the rows"
	test -s $(SIM_DIR)/$(SIM_WAVE) || { echo "sim: the simulation left no waveform $(SIM_DIR)/$(SIM_WAVE)" >&2; exit 1; }
	mkdir -p doc/figures
	SIGNOFF_DIR=$(SIM_DIR) $(PYTHON) -m lodsah.post_sfdr --file $(SIM_WAVE) --start 5e-6 --cm-vector 2 --png doc/figures/spectrum_tt.png \
	  --source "make sim at commit $$(git rev-parse --short HEAD), extracted core, tt"

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, even when an earlier one fails
signoff: extracted
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# each block's shortest bench once at every crossing corner, outside CI
# A corner whose rows are missed or whose run fails is recorded in the table, not fatal here.
# CROSSINGS_CORNERS picks corners to rerun; the table still reads every corner's log in CROSSINGS_DIR.
crossings: extracted fixtures
	mkdir -p $(CROSSINGS_DIR)
	for corner in $(CROSSINGS_CORNERS); do \
	  echo "crossing $$corner"; \
	  { git rev-parse HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } > $(CROSSINGS_DIR)/$$corner.commit; \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner --out $(CROSSINGS_DIR)/$$corner -j $(JOBS) \
	    > $(CROSSINGS_DIR)/$$corner.log 2>&1 || echo "crossing $$corner: signoff sim exited with $$?"; \
	done
	$(PYTHON) -m lodsah.crossings_table --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_DIR) \
	  --benches $(CROSSINGS_BENCHES) --jobs $(JOBS) --out doc/crossings.rst

# MRGC design condition at both skews over -40, 27 and 125 C, outside CI
# A missed row does not stop the table, which fails by itself when a corner left no log.
condition-skews: extracted fixtures
	{ git rev-parse HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } > $(CONDITION_DIR).commit
	signoff sim $(CROSSINGS_CONFIG) mrgc_condition --corner $(CONDITION_CORNERS) --out $(CONDITION_DIR) -j $(JOBS) \
	  || echo "condition-skews: signoff sim exited with $$?, so a row was missed or a run failed"
	$(PYTHON) -m lodsah.condition_table --runs $(CONDITION_DIR)/spec/mrgc_condition --corners $(CONDITION_CORNERS) \
	  --title "MRGC design condition at the skewed corners" \
	  --run-name "make condition-skews at commit $$(head -1 $(CONDITION_DIR).commit | cut -c1-7)" \
	  --out doc/mrgc_condition_skews.rst

# output common-mode error against each device's threshold mismatch, and its spread over 40 seeds, at tt
cm-sensitivity: fixtures
	mkdir -p build
	{ git rev-parse HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } > build/cm_sensitivity.commit
	$(PYTHON) -m lodsah.cm_sensitivity --work build/cm_sensitivity --seeds 40 \
	  --run-name "make cm-sensitivity at commit $$(head -1 build/cm_sensitivity.commit | cut -c1-7)$$(tail -n +2 build/cm_sensitivity.commit | sed 's/^/, /')" \
	  --out doc/cm_sensitivity.rst

# MRGC against plain regulated cascodes, one corner at a time, outside CI
# Every corner runs even when an earlier one fails; the table records the failure and make exits 1.
datasheet-runs: extracted fixtures
	mkdir -p $(DATASHEET_DIR)
	{ git rev-parse HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } > $(DATASHEET_DIR)/commit
	status=0; for corner in $(DATASHEET_CORNERS); do \
	  echo "datasheet $$corner"; \
	  signoff sim $(DATASHEET_CONFIG) cascode_compare --corner $$corner --out $(DATASHEET_DIR)/$$corner -j 1 \
	    > $(DATASHEET_DIR)/$$corner.log 2>&1 || { echo "datasheet $$corner: signoff sim failed"; status=1; }; \
	done; \
	$(PYTHON) -m lodsah.cascode_table --runs $(DATASHEET_DIR) --corners $(DATASHEET_CORNERS) \
	  --run-name "make datasheet-runs" --out doc/generated/cascode_table.rst || status=1; \
	exit $$status

# figures from the tt runs: a settling run of the sign-off and the comparison run above
datasheet-plots:
	$(PYTHON) -m lodsah.datasheet_plots --settling $(SETTLING_RUN) --source "$(RUN_SOURCE), settling at tt" --out doc/figures
	$(PYTHON) -m lodsah.datasheet_plots --compare $(DATASHEET_DIR)/tt/spec/cascode_compare/tt \
	  --source "make datasheet-runs at commit $$(head -1 $(DATASHEET_DIR)/commit | cut -c1-7), cascode_compare at tt" --out doc/figures

# transistor and model spectra at tt from the last sign-off run
datasheet-spectra:
	$(PYTHON) -m lodsah.datasheet_plots --sfdr $(SFDR_RUN) --model $(MODEL_RUN)/model_parameters.json \
	  --source "$(RUN_SOURCE), sfdr and model at tt" --out doc/figures

# row table from the last sign-off run
datasheet-table:
	$(PYTHON) -m lodsah.datasheet_table --values build/signoff/lodsah/spec/values.csv --out doc/generated/row_table.rst

# every bench at its corners with the OTA core from its schematic, no mismatch samples
schematic-runs: extracted fixtures
	mkdir -p $(SCHEMATIC_DIR)
	{ git rev-parse HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } > $(SCHEMATIC_DIR)/commit
	signoff sim signoff/lodsah.toml $(SCHEMATIC_BENCHES) --schematic --samples 0 -j $(JOBS) --out $(SCHEMATIC_DIR)/runs \
	  || echo "schematic-runs: signoff sim exited with $$?, so a row was missed or a run failed"
	$(PYTHON) -m lodsah.datasheet_table --values $(SCHEMATIC_DIR)/runs/spec/values.csv \
	  --source "make schematic-runs at commit $$(head -1 $(SCHEMATIC_DIR)/commit | cut -c1-7), every block from its schematic" \
	  --out doc/generated/row_table_schematic.rst
# sfdr at tt as in CI and with reltol and the time step halved, outside CI
# A missed row does not stop the comparison, which fails by itself when a run left no waveform.
sfdr-convergence: extracted fixtures
	$(PYTHON) -m lodsah.sfdr_convergence deck
	signoff sim bench/convergence.toml sfdr sfdr_fine --corner tt --samples 0 --out $(CONVERGENCE_DIR) -j 1 \
	  || echo "sfdr-convergence: signoff sim exited with $$?, so a row was missed or a run failed"
	$(PYTHON) -m lodsah.sfdr_convergence compare --runs $(CONVERGENCE_DIR)

# the same at 2.2 Vppd, the amplitude that model_check judges
sfdr-convergence-large: extracted fixtures
	$(PYTHON) -m lodsah.sfdr_convergence deck --name sfdr_large --amplitude 0.55
	signoff sim bench/convergence.toml sfdr_large sfdr_large_fine --corner tt --samples 0 --out $(CONVERGENCE_DIR) -j 2 \
	  || echo "sfdr-convergence-large: signoff sim exited with $$?, so a row was missed or a run failed"
	$(PYTHON) -m lodsah.sfdr_convergence compare --runs $(CONVERGENCE_DIR) --name sfdr_large

clean:
	rm -rf build
