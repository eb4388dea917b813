# Dowel-light receiver front end

SHELL := /bin/bash
SIGNOFF_CONFIG := signoff/receiver.toml
SIM := signoff sim $(SIGNOFF_CONFIG)
RUNS := build/signoff/receiver.sim
SIM_2G := signoff sim signoff/receiver_2g.toml
RUNS_2G := build/signoff/receiver_2g.sim
PYTHON ?= python3
NGSPICE_SCRIPTS ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts
RTL_BUILD := build/rtl
PACKAGES := build/python-packages.stamp
# every configuration in signoff/, in name order: the drawn blocks (gain_cell, limiting_amp) before the receiver
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: test pytest signoff pending eye eye-2g sizing operating-points generated rtl-test rtl-synth cosim packages \
	layout layout-png crossings gbw-plot controller-bench controller-flow datasheet datasheet-rows \
	datasheet-curves test-mode-code bathtubs bathtubs-2g

# the test command of the README: unit tests, then the whole sign-off run
test: pytest rtl-test rtl-synth cosim signoff pending

# the pinned Python packages, installed once for each change of requirements.txt
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Every configuration, one after another, each into its own log: each run takes every core, so two at once
# only doubled the wall time of each simulation and let long ones reach their time-outs.
signoff: $(PACKAGES) layout
	mkdir -p build
	status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 || status=1; \
	  cat $$log; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# whole receiver at typical: PRBS7 eye, and its plot in build/eye_tt.png
eye: $(PACKAGES) layout
	$(SIM) eye --corner tt
	$(PYTHON) -m dowel.eyeplot $(RUNS).eye/spec/eye/tt build/eye_tt.png

# the 2 Gb/s receiver at typical: PRBS7 eye at 2 Gb/s, and its plot in build/eye_2g_tt.png
eye-2g: $(PACKAGES) layout
	$(SIM_2G) eye --corner tt
	$(PYTHON) -m dowel.eyeplot $(RUNS_2G).eye/spec/eye/tt build/eye_2g_tt.png --rate-gbps 2

# gm/ID tables at the three corners and the slow-cold crossing (ss, 1.71 V, 0 C)
sizing:
	for corner in tt ss_hot ff_cold; do \
	  $(SIM) sizing --corner $$corner || exit 1; \
	  mkdir -p build/sizing/$$corner && cp $(RUNS).sizing/spec/sizing/$$corner/*.csv build/sizing/$$corner/ || exit 1; \
	done
	$(SIM) sizing --corner ss_hot --at temp=0
	mkdir -p build/sizing/ss_cold && cp $(RUNS).sizing/spec/sizing/ss_hot_temp_0.0/*.csv build/sizing/ss_cold/

# doc/operating_points.rst at tt and at the slow-cold crossing, on the schematic
operating-points:
	$(SIM) op --corner tt --schematic
	rm -rf build/op && mkdir -p build/op && cp -r $(RUNS).op/spec/op/tt build/op/tt
	$(SIM) op --corner ss_hot --at temp=0 --schematic
	cp -r $(RUNS).op/spec/op/ss_hot_temp_0.0 build/op/ss_cold
	$(PYTHON) doc/operating_points.py rst "Typical (tt, 1.8 V, 27 C)" build/op/tt \
	  "Slow-cold crossing (ss, 1.71 V, 0 C)" build/op/ss_cold

# GDS of the drawn limiting amplifiers in build/gds/: the gain cell, the tail biases and both assemblies
layout: $(PACKAGES)
	$(PYTHON) layout/limiting_amp.py build/gds
	$(PYTHON) layout/limiting_amp_2g.py build/gds

# plots of the drawn gain cell and limiting amplifiers for the design notes
layout-png: layout
	klayout -zz -r doc/layout_plot.py -rd gds=build/gds/gain_cell.gds -rd png=doc/gain_cell_layout.png
	klayout -zz -r doc/layout_plot.py -rd gds=build/gds/limiting_amp.gds -rd png=doc/limiting_amp_layout.png \
	  -rd width=1800
	klayout -zz -r doc/layout_plot.py -rd gds=build/gds/limiting_amp_2g.gds -rd png=doc/limiting_amp_2g_layout.png \
	  -rd width=1800

# the gain cell's response beside the best resistively loaded pair at tt, doc/gain_cell_vs_pair.png
gbw-plot: $(PACKAGES) layout
	$(SIM) gbw_advantage --corner tt
	$(PYTHON) -m benches.gbw_advantage plot $(RUNS).gbw_advantage/spec/gbw_advantage/tt doc/gain_cell_vs_pair.png

# each block's shortest bench, and the receiver's rows, once at the crossings of benches/crossings.toml, and
# the limiter's checks (gain, limiting at 5 uApp, gain-bandwidth, start-up) at the sign-off corners as well
CROSSINGS := ss_cold,ff_hot_low,ss_low_rc,ff_high_rc
crossings: layout cosim
	signoff sim benches/crossings.toml cell latch dac op loop_range stability ac test_mode eye eye_5u gbw_advantage \
	  model limiter_startup --corner $(CROSSINGS) --samples 0
	signoff sim benches/crossings.toml limiter cell_op --corner $(CROSSINGS) --schematic
	signoff sim benches/crossings.toml cell eye eye_5u gbw_advantage limiter_startup --corner tt,ss_hot,ff_cold \
	  --samples 0 --out build/signoff/crossings.corners

# committed files written by the project's own generators
generated:
	$(PYTHON) sizing/gmid.py deck > sizing/gmid.sp
	$(PYTHON) -m dowel.prbs
	$(PYTHON) -m benches.gbw_advantage deck > benches/gbw_advantage.sp
	$(PYTHON) -m dowel.los generate

# the controller's self-checking bench and reset test in Icarus (also the command bench controller)
rtl-test: controller-bench

controller-bench:
	$(PYTHON) -m dowel.controller --dir $(RTL_BUILD) --check

# the controller through OpenROAD-flow-scripts, in build/flow (also the command bench controller_flow)
controller-flow:
	flow/run.sh build/flow

rtl-synth: rtl/offset_search.sv
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/offset_search_synth.log -p "read_slang $<; synth -top offset_search; stat"

# Verilator model of the controller for d_cosim in benches/test_mode.sp.
# vlnggen takes only .v sources. Verilator rather than Icarus, because a VVP model runs in one analysis
# only and the bench needs DC analyses before the search.
cosim: $(RTL_BUILD)/offset_search.so

$(RTL_BUILD)/offset_search.so: rtl/offset_search.sv
	rm -rf $(RTL_BUILD)/verilator
	mkdir -p $(RTL_BUILD)/verilator
	cp $< $(RTL_BUILD)/verilator/offset_search.v
	cd $(RTL_BUILD)/verilator && ngspice -b $(NGSPICE_SCRIPTS)/vlnggen -- --x-initial 0 offset_search.v > vlnggen.log 2>&1
	test -s $(RTL_BUILD)/verilator/offset_search.so || { cat $(RTL_BUILD)/verilator/vlnggen.log; exit 1; }
	cp $(RTL_BUILD)/verilator/offset_search.so $@

# Datasheet: its rows' table and curves from one sign-off run (DATASHEET_RUN, its folder, and DATASHEET_NAME,
# for example "the sign-off run of commit fc210bf"), and the test-mode code from its own sweep at tt.
DATASHEET_RUN ?= build/signoff/receiver
DATASHEET_RUN_2G ?= build/signoff/receiver_2g
DATASHEET_NAME ?=
TEST_MODE_CODE := build/datasheet/test_mode_code
TEST_MODE_OFFSETS := $(shell $(PYTHON) -c "print(','.join(f'{-14 + 0.7 * k:.1f}u' for k in range(41)))")

datasheet: datasheet-rows datasheet-curves test-mode-code

datasheet-rows: $(PACKAGES)
	@test -n "$(DATASHEET_NAME)" || { echo "give DATASHEET_NAME, the name of the run in $(DATASHEET_RUN)"; exit 1; }
	$(PYTHON) doc/datasheet_table.py $(DATASHEET_RUN) "$(DATASHEET_NAME)"
	$(PYTHON) doc/datasheet_table.py $(DATASHEET_RUN_2G) "$(DATASHEET_NAME)" --config signoff/receiver_2g.toml \
	  --output doc/datasheet_rows_2g.rst

datasheet-curves: $(PACKAGES)
	@test -n "$(DATASHEET_NAME)" || { echo "give DATASHEET_NAME, the name of the run in $(DATASHEET_RUN)"; exit 1; }
	$(PYTHON) doc/datasheet_plots.py transimpedance $(DATASHEET_RUN)/spec "$(DATASHEET_NAME)" doc/transimpedance.png \
	  --corner tt --corner ss_hot --corner ff_cold
	$(PYTHON) doc/datasheet_plots.py input-noise $(DATASHEET_RUN)/spec "$(DATASHEET_NAME)" doc/input_noise.png \
	  --corner tt --corner ss_hot
	$(PYTHON) doc/datasheet_plots.py transimpedance $(DATASHEET_RUN_2G)/spec "$(DATASHEET_NAME)" \
	  doc/transimpedance_2g.png --corner tt --corner ss_hot --corner ff_cold
	$(PYTHON) -m dowel.eyeplot $(DATASHEET_RUN_2G)/spec/eye/tt doc/eye_2g_tt.png --rate-gbps 2
	$(PYTHON) doc/los_hysteresis.py $(DATASHEET_RUN_2G)/spec/los_threshold/tt "$(DATASHEET_NAME)" doc/los_hysteresis.png

# test-mode search at tt on 41 injected offsets from -14 to +14 uA, about 40 minutes on two cores
SWEEP_CORES ?= 2
test-mode-code: $(PACKAGES) layout cosim
	$(PYTHON) doc/datasheet_plots.py deck build/datasheet/test_mode_sweep.sp
	signoff sim benches/datasheet.toml test_mode_sweep --corner tt --samples 0 -j $(SWEEP_CORES) \
	  --at input_offset=$(TEST_MODE_OFFSETS) --out $(TEST_MODE_CODE)
	name="signoff sim benches/datasheet.toml test_mode_sweep --corner tt, commit $$(git rev-parse --short HEAD)"; \
	$(PYTHON) doc/datasheet_plots.py test-mode-code $(TEST_MODE_CODE)/spec \
	  "$$name, limiting_amp extracted" doc/test_mode_code.png

# Bathtubs of the model over PRBS7 and PRBS15 at the three corners, from the bench model's runs:
# doc/bathtubs.png and build/bathtubs/figures.txt, and for the 2 Gb/s variant doc/bathtubs_2g.png and
# build/bathtubs_2g/figures.txt
BATHTUB_CORNERS := tt ss_hot ff_cold
bathtubs: $(PACKAGES) layout bathtubs-2g
	rm -rf build/bathtubs && mkdir -p build/bathtubs
	for corner in $(BATHTUB_CORNERS); do \
	  $(SIM) model --corner $$corner || exit 1; \
	  cp -r $(RUNS).model/spec/model/$$corner build/bathtubs/$$corner || exit 1; \
	done
	$(PYTHON) -m model.bathtubs doc/bathtubs.png build/bathtubs/figures.txt \
	  $(foreach corner,$(BATHTUB_CORNERS),$(corner)=build/bathtubs/$(corner))

# signoff sim exits non-zero while a row of the variant is missed, so a run counts when the bench itself
# printed its last figure.
bathtubs-2g: $(PACKAGES) layout
	rm -rf build/bathtubs_2g $(RUNS_2G).model && mkdir -p build/bathtubs_2g
	for corner in $(BATHTUB_CORNERS); do \
	  $(SIM_2G) model --corner $$corner; \
	  grep -q "^bandwidth_mhz = " $(RUNS_2G).model/spec/model/$$corner/command.log || exit 1; \
	  cp -r $(RUNS_2G).model/spec/model/$$corner build/bathtubs_2g/$$corner || exit 1; \
	done
	name="signoff sim signoff/receiver_2g.toml model, commit $$(git rev-parse --short HEAD)"; \
	$(PYTHON) -m model.bathtubs --receiver receiver_2g --run "$$name" doc/bathtubs_2g.png \
	  build/bathtubs_2g/figures.txt $(foreach corner,$(BATHTUB_CORNERS),$(corner)=build/bathtubs_2g/$(corner))
