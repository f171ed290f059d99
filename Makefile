# ----------------------------------------------------------------------------
# Makefile  HELM-QUADSPLIT build, benches and tests
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
comma      := ,
space      := $(subst ,, )
PDK_ROOT   ?= /opt/pdk
BUILD      := build
VENV       := $(BUILD)/venv
PYTHON     ?= $(VENV)/bin/python
PY_PINS    := scikit-rf==2.3.0 numpy==2.4.6 pytest==9.2.0 matplotlib==3.11.2 klayout==0.30.8
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(BLOCKS)))
SEQ_VVP    := $(BUILD)/rtl/selftest_seq.vvp
CORE_GDS   := $(BUILD)/layout/core.gds
MODEL_OSDI := $(BUILD)/models/quadsplit.osdi
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

# Magic, run by signoff for the core's extraction, stops with no HOME, so an
# unset, empty or missing HOME gets a fresh one inside the build
ifeq ($(wildcard $(HOME)),)
export HOME := $(CURDIR)/$(BUILD)/home
$(shell mkdir -p $(HOME))
endif

.PHONY: all netlists rtl model venv layout routes whole test signoff clean

all: netlists rtl layout model

# ----------------------------------------------------------------------------
# Python venv
# ----------------------------------------------------------------------------

venv: $(VENV)/pins.txt

# The stamp holds the pin list, so a changed pin remakes the venv. pip keeps no
# cache, so an empty or missing HOME still works.
ifneq ($(file < $(VENV)/pins.txt),$(PY_PINS))
.PHONY: $(VENV)/pins.txt
endif
$(VENV)/pins.txt:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir \
	    --disable-pip-version-check $(PY_PINS)
	echo '$(PY_PINS)' > $@

# ----------------------------------------------------------------------------
# leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem writes a top schematic's .subckt as a comment, so it is uncommented.
# The undo buffer is kept in memory because parallel xschem runs share one
# on disk under HOME.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home
	cd xschem && HOME=$(CURDIR)/$(BUILD)/home PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' \
	    -n -s -q -x -r -o $(CURDIR)/$(BUILD)/xschem -N $*.spice $*.sch >/dev/null
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# the core's netlist holds its children's subcircuits too
$(BUILD)/xschem/core.spice: xschem/wpd4_rc.sch xschem/peakdet.sch xschem/wpd4_rc.sym xschem/peakdet.sym

# ----------------------------------------------------------------------------
# drawn core
# ----------------------------------------------------------------------------

layout: $(CORE_GDS)

# Device sizes are read from the leaf netlists. The kit's PCell library
# writes and deletes a fixed file in the temporary folder as it loads, so two
# builds that start together (the planted layout faults) race on it; each
# build gets a temporary folder of its own.
$(CORE_GDS): layout/core.py $(BUILD)/xschem/wpd4_rc.spice $(BUILD)/xschem/peakdet.spice
	@mkdir -p $(BUILD)/layout/tmp
	rm -f $@
	TMPDIR=$(CURDIR)/$(BUILD)/layout/tmp $(KLAYOUT) -zz -r layout/core.py

# The coupled route subcircuit is committed; this remakes it from the drawn
# routes, and pytest holds the committed one to the drawing.
routes: $(CORE_GDS) venv
	$(PYTHON) scripts/routes.py $(BUILD)/layout/routes.txt spice/routes.spice

# ----------------------------------------------------------------------------
# RF model
# ----------------------------------------------------------------------------

model: $(MODEL_OSDI)

$(MODEL_OSDI): models/quadsplit.va
	@mkdir -p $(BUILD)/models
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# sequencer
# ----------------------------------------------------------------------------

rtl: $(SEQ_VVP)

# d_cosim's Icarus bridge takes the one top module's ports as its pins, inputs
# then outputs in declaration order, each vector MSB first
$(SEQ_VVP): rtl/selftest_seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s selftest_seq -o $@ $<

# ----------------------------------------------------------------------------
# benches and tests
# ----------------------------------------------------------------------------

whole: all venv
	signoff sim signoff/quadsplit.toml whole --corner tt

test: all venv
	$(PYTHON) -m pytest -q tests
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run signoff/quadsplit.toml || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# design runs outside CI
# ----------------------------------------------------------------------------

.PHONY: compression threshold offset comp-cm testpath y22 plots core-plot pin-faults tester-level crossings \
        model-band star-faults ground-return choke-dc floorplan touchstone gain-plot margins-plot flow sheets-check

# lane gain from -15 to -6 dBm at every corner
# The power bench is reused, so its mission_power row reads as missed away
# from tt and -10 dBm; the sweep keeps going and records every line.
compression: all venv
	@mkdir -p $(BUILD)/runs
	for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim signoff/quadsplit.toml power --corner $$corner --at pin_dbm=-15,-12,-9,-6 \
	        --out $(BUILD)/runs/compression_$$corner; \
	done | tee $(BUILD)/runs/compression.txt
	grep -c '^power ' $(BUILD)/runs/compression.txt | grep -qx 16

# the threshold generator and the dummy's margin from -5 to 85 C; the bench
# sweeps temperature, so ss_hot stands for both ss corners
threshold: all venv
	for corner in tt ss_hot ff_cold; do \
	    signoff sim benches/design_runs.toml threshold --corner $$corner --samples 0 \
	        --out $(BUILD)/runs/threshold_$$corner || exit 1; \
	done | tee $(BUILD)/runs/threshold.txt
	grep -c '^threshold [a-z_]*: threshold_m5c_mv=' $(BUILD)/runs/threshold.txt | grep -qx 3

# decision threshold and its parts over 40 seeds with RF off
offset: all venv
	for corner in ss_hot ff_cold; do \
	    signoff sim benches/design_runs.toml offset --corner $$corner --samples 40 \
	        --out $(BUILD)/runs/offset_$$corner || exit 1; \
	done | tee $(BUILD)/runs/offset.txt
	grep -c '^offset .*mismatch:' $(BUILD)/runs/offset.txt | grep -qx 2

# comparator tail current against input common mode, and the sink and tail
# saturation margins at the detector level
comp-cm: all venv
	for corner in ss_hot ss_cold ff_cold; do \
	    signoff sim benches/design_runs.toml comp_cm headroom --corner $$corner --samples 0 \
	        --out $(BUILD)/runs/comp_cm_$$corner || exit 1; \
	done | tee $(BUILD)/runs/comp_cm.txt

# test path alone with hand-stepped selects
testpath: all venv
	for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim benches/design_runs.toml testpath --corner $$corner --samples 0 \
	        --out $(BUILD)/runs/testpath_$$corner || exit 1; \
	done

# driver output admittance at 22, 24 and 26 GHz, for the absorption
y22: all venv
	for corner in tt ss_hot ss_cold ff_cold; do \
	    signoff sim benches/design_runs.toml driver_y22 --corner $$corner \
	        --out $(BUILD)/runs/y22_$$corner || exit 1; \
	done

# datasheet S-parameter plot (needs matplotlib in the venv)
plots: all venv
	for corner in tt ss_hot ff_cold; do \
	    signoff sim signoff/quadsplit.toml sparam --corner $$corner --out $(BUILD)/runs/sparam_$$corner || exit 1; \
	done
	$(PYTHON) scripts/plot_sparam.py doc/sparam.png \
	    tt=$(BUILD)/runs/sparam_tt/spec/sparam/tt/sparam.dat \
	    ss_hot=$(BUILD)/runs/sparam_ss_hot/spec/sparam/ss_hot/sparam.dat \
	    ff_cold=$(BUILD)/runs/sparam_ff_cold/spec/sparam/ff_cold/sparam.dat

# layout plot of the drawn core
core-plot: layout
	@mkdir -p $(BUILD)/layout/tmp
	TMPDIR=$(CURDIR)/$(BUILD)/layout/tmp $(KLAYOUT) -zz -r layout/render.py

# self-test with ith absent, reversed or at vdd, and ibias absent, over
# mismatch samples at three corners
PIN_FAULT_SAMPLES ?= 3

pin-faults: all venv
	@mkdir -p $(BUILD)/runs
	set -o pipefail; signoff sim benches/design_runs.toml pin_faults --corner tt,ss_hot,ff_cold \
	    --samples $(PIN_FAULT_SAMPLES) --out $(BUILD)/runs/pin_faults \
	    | tee $(BUILD)/runs/pin_faults.txt

# the tester's level over mismatch samples: every lane of a good part at
# ss_hot must pass, and lane 4 with its branch open at ff_cold must fail
TESTER_LEVEL_SAMPLES ?= 8

tester-level: all venv
	@mkdir -p $(BUILD)/runs
	set -o pipefail; { \
	    signoff sim benches/design_runs.toml whole --corner ss_hot --at pin_dbm=-14 \
	        --samples $(TESTER_LEVEL_SAMPLES) --out $(BUILD)/runs/tester_level_good && \
	    signoff sim benches/design_runs.toml open_branch --corner ff_cold --at pin_dbm=-14 \
	        --samples $(TESTER_LEVEL_SAMPLES) --out $(BUILD)/runs/tester_level_open; \
	} | tee $(BUILD)/runs/tester_level.txt

# each block's shortest bench once at the range crossings, and the self-test
# on the bench that signs it off, without mismatch
# A missed row or a failed run does not stop the loop. The record keeps every
# figure from the decks' logs, because signoff sim shortens a long line. Once
# every line is recorded, the target fails on a missed row, a failed run, a
# run missing or a measure that did not run.
CROSSINGS        := ss_cold_1v26 ff_hot_1v14 ss_hot_rc_bcs ff_cold_rc_wcs
CROSSING_BENCHES := sparam testpath comp_cm offset driver_y22 selftest

crossings: all venv
	@mkdir -p $(BUILD)/runs
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        out=$(BUILD)/runs/crossings_$${bench}_$$corner; \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out $$out \
	            || echo "missed or failed: $$bench at $$corner, exit $$?"; \
	        grep -hE '^[a-z][a-z0-9_]* *= *[-+0-9.]' $$out/spec/$$bench/$$corner*/*.log \
	            | sed 's/^/    /'; \
	    done; \
	done 2>&1 | tee $(BUILD)/runs/crossings.txt
	grep -cE '^(sparam|testpath|comp_cm|offset|driver_y22|selftest) [a-z0-9_]+( [a-z_]+=[-0-9.]+)*: ' $(BUILD)/runs/crossings.txt | grep -qx 24
	! grep -E '^missed or failed: |=none' $(BUILD)/runs/crossings.txt

# the model's band from 20 to 28 GHz at every corner, each fitted to its own
# corner's block runs
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model-band: all venv
	@mkdir -p $(BUILD)/runs
	set -o pipefail; signoff sim signoff/quadsplit.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	    --out $(BUILD)/runs/model_band | tee $(BUILD)/runs/model_band_bench.txt
	$(PYTHON) scripts/model.py band \
	    $(foreach corner,$(MODEL_CORNERS),$(corner)=$(BUILD)/runs/model_band/spec/model/$(corner)) \
	    | tee $(BUILD)/runs/model_band.txt

# lane 1's star resistor shorted and open, against the intact core
star-faults: all venv
	@mkdir -p $(BUILD)/runs
	set -o pipefail; signoff sim benches/design_runs.toml star_faults --corner tt,ss_hot,ff_cold \
	    --out $(BUILD)/runs/star_faults | tee $(BUILD)/runs/star_faults.txt

# S11, gain, isolation and mu with the ground return from 0 to 25 pH
ground-return: all venv
	@mkdir -p $(BUILD)/runs
	set -o pipefail; signoff sim benches/design_runs.toml ground_return --corner tt,ff_cold \
	    --out $(BUILD)/runs/ground_return | tee $(BUILD)/runs/ground_return.txt
	for corner in tt ff_cold; do \
	    grep -E '^[a-z0-9_]+ = ' $(BUILD)/runs/ground_return/spec/ground_return/$$corner/command.log \
	        | sed "s/^/$$corner /" || exit 1; \
	done | tee -a $(BUILD)/runs/ground_return.txt

# the -6 dBm collector peak at ff_cold against the choke's DC resistance,
# and the S-parameters with the branch spirals 5 percent off
choke-dc: all venv
	@mkdir -p $(BUILD)/runs
	set -o pipefail; signoff sim benches/design_runs.toml choke_dc --corner ff_cold --at pin_dbm=-6 \
	    --out $(BUILD)/runs/choke_dc | tee $(BUILD)/runs/choke_dc.txt
	set -o pipefail; signoff sim benches/design_runs.toml branch_spread --corner tt,ff_cold \
	    --out $(BUILD)/runs/branch_spread | tee $(BUILD)/runs/branch_spread.txt

# the lane capacitor behind the lane strip (arrangement 0, as drawn) against
# capacitor and detector at the pin with the strip as the star resistor's
# lead (1), each with its spirals centring the isolation null at tt, on the
# divider's schematic devices
FLOORPLANS := 0:556p 1:569p

floorplan: all venv
	@mkdir -p $(BUILD)/runs
	set -o pipefail; for plan in $(FLOORPLANS); do \
	    signoff sim benches/design_runs.toml floorplan --corner tt,ff_cold \
	        --at arrangement=$${plan%%:*} --at lspiral=$${plan#*:} --at wlane=4.5u \
	        --out $(BUILD)/runs/floorplan_$${plan%%:*} || exit 1; \
	done | tee $(BUILD)/runs/floorplan.txt

# leaf netlists against the references taken before the sheets were redrawn
SHEET_CELLS := driver bias wpd4_rc peakdet tgmux comp

sheets-check: $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(SHEET_CELLS)))
	status=0; \
	for cell in $(SHEET_CELLS); do \
	    python3 scripts/netlist_compare.py tests/cases/leaf_netlists/$$cell.spice \
	        $(BUILD)/xschem/$$cell.spice || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Touchstone files and datasheet plots
# ----------------------------------------------------------------------------

# sign-off run whose sweeps and self-test samples are read
SIGNOFF_RUN ?= $(BUILD)/signoff/quadsplit
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_cold

# Old files are removed first, so a failed run leaves none behind.
touchstone: venv
	@test -d $(SIGNOFF_RUN)/spec/sparam || { echo "touchstone: no sign-off run in $(SIGNOFF_RUN);" \
	    "run 'make test' or give SIGNOFF_RUN=FOLDER" >&2; exit 1; }
	@mkdir -p $(BUILD)/touchstone
	rm -f $(BUILD)/touchstone/quadsplit_*.s5p
	$(PYTHON) scripts/touchstone.py $(BUILD)/touchstone \
	    $(foreach corner,$(TOUCHSTONE_CORNERS),$(corner)=$(SIGNOFF_RUN)/spec/sparam/$(corner)/sparam.dat)

# lane 1 gain against input level, from the compression record
gain-plot: compression
	$(PYTHON) scripts/plot_compression.py $(BUILD)/runs/compression.txt doc/gain_vs_level.png

# self-test pass and fail margins of every sample at the decision corners
margins-plot: venv
	@test -d $(SIGNOFF_RUN)/spec/selftest || { echo "margins-plot: no sign-off run in $(SIGNOFF_RUN);" \
	    "run 'make test' or give SIGNOFF_RUN=FOLDER" >&2; exit 1; }
	$(PYTHON) scripts/plot_margins.py $(SIGNOFF_RUN) doc/decision_margins.png

# ----------------------------------------------------------------------------
# sequencer layout
# ----------------------------------------------------------------------------

# the sequencer through the stock OpenROAD flow into build/flow
flow:
	env -u SIGNOFF_DIR FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} bash benches/flow.sh
