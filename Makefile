# Loch-Heron GPS L1 LNA macro

ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
export PDK_ROOT
SHELL := /bin/bash
PDK ?= sky130A
HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := lna_core esd_rf cgm_bias bias_mirror env_detector test_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic python test signoff contour-check contour-figure clean

all: netlists logic python layout model

# benches' post scripts call python3, which must be the project's environment
export PATH := $(abspath $(VENV))/bin:$(PATH)

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and undo in memory when runs start together
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice
	grep -q '^\.subckt $* ' $@

# drawn blocks: one Magic script each, run in build/layout with the kit's device generators
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
.PHONY: layout layout-figures

layout: build/layout/env_detector.gds build/layout/lna_core.gds build/layout/bias_mirror.gds build/layout/esd_rf.gds

# Magic goes on to its prompt after a script error, so stdin is closed and the GDS must be new
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	test -s $@ || { tail -n 20 $(@D)/$*.log; exit 1; }

layout-figures: doc/figures/env_detector_layout.png doc/figures/lna_core_layout.png doc/figures/bias_mirror_layout.png doc/figures/esd_rf_layout.png

doc/figures/%_layout.png: build/layout/%.gds layout/figure.py
	klayout -zz -r layout/figure.py -rd gds=$< -rd png=$@ -rd lyp=$(LAYOUT_LYP)

logic: build/logic/mode_logic.spice

build/logic/mode_logic.spice: rtl/mode_logic.sv logic/synth.tcl logic/to_spice.py | $(VENV)/installed
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl
	$(PYTHON) logic/to_spice.py --library $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
		build/logic/mode_logic.synth.v $@

python: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ (the locked limits file is included, not run)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pipefail, so that a failed run is caught by its own status and not only by its last line
signoff: all
	@set -o pipefail; status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.log || status=1; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# One bench at one corner in the project's environment, while designing:
# make sim BENCH=gain CORNER=tt (CONFIG and SIMFLAGS, such as --schematic, are optional)
CONFIG ?= signoff/gps_l1_lna.toml
CORNER ?= tt
.PHONY: sim rerun
sim: all
	@test -n "$(BENCH)" || { echo "make sim: name a bench, for example make sim BENCH=gain" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIMFLAGS)

# One run folder of signoff sim or signoff run, simulated again by plain ngspice with the project's
# .spiceinit, its figures printed beside the ones signoff logged there:
# make rerun RUN=build/signoff/gps_l1_lna.sim.noise/spec/noise/tt
rerun:
	@test -f "$(RUN)/run.sp" || { echo "make rerun: RUN must name a run folder that holds run.sp" >&2; exit 2; }
	@rm -rf build/rerun && mkdir -p build/rerun && cp $(RUN)/run.sp $(RUN)/cells.spice .spiceinit build/rerun/
	@cd build/rerun && ngspice -b run.sp > run.log 2>&1; status=$$?; \
		echo "signoff:"; grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' $(abspath $(RUN))/run.log; \
		echo "by hand:"; grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log; exit $$status

clean:
	rm -rf build

# The product's point in ngspice, printed beside the script's prediction: M1 held at its drawn
# 151 fingers and 2.3 mA, with the match, RL and the tuning MIM sized by the script
CONTOUR_IDS ?= 2.3e-3
CONTOUR_FINGERS ?= 151

contour-check: python
	@mkdir -p build/contour
	cp .spiceinit build/contour/.spiceinit
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) design/contour.py --ids $(CONTOUR_IDS) --fingers $(CONTOUR_FINGERS) --plot none --point build/contour/point.spice
	cd build/contour && PDK_ROOT=$(PDK_ROOT) ngspice -b $(abspath design/contour_check.sp) > check.log 2>&1; \
		status=$$?; grep -E '^(ngspice|script|difference|contour-check):' check.log; exit $$status

# the contour figure, drawn from the script's equations on the characterisation
contour-figure: python
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) design/contour.py --ids $(CONTOUR_IDS) --fingers $(CONTOUR_FINGERS) --plot doc/figures/contour.png > /dev/null

# shortest benches at the crossings of the specification's ranges, by hand and never in CI
.PHONY: crossings
crossings: all
	$(PYTHON) doc/crossings.py run
	$(PYTHON) doc/crossings.py write

# mode_logic's Icarus benches and its stock OpenROAD flow, as signoff runs them
.PHONY: logic-bench logic-reset flow

logic-bench: logic
	$(PYTHON) logic/tb/run.py bench

logic-reset: logic
	$(PYTHON) logic/tb/run.py reset

flow: logic
	$(PYTHON) logic/flow/run.py

# datasheet figures and table from the whole sign-off run, the model's sweeps and a detector sweep of
# its own; RUN names the run in every caption (git describe of the checked-out commit if not given)
.PHONY: datasheet touchstone
datasheet: all layout-figures
	$(PYTHON) doc/datasheet.py sweep
	$(PYTHON) doc/datasheet.py write --run "$(RUN)"

# the macro's two-port with its pad at each corner's own supply and temperature, for system designers
touchstone: all
	$(PYTHON) doc/datasheet.py touchstone --run "$(RUN)"

# Verilog-A model of the RF path, compiled for ngspice
MODEL_OSDI := build/model/gps_l1_lna.osdi
MODEL_RUNS := build/signoff/gps_l1_lna.sim.model/spec/model
MODEL_CORNERS ?= tt ss_cold ff_hot
.PHONY: model model-sweeps model-two-tone

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/gps_l1_lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The model bench fits the model at each corner and leaves model.json in its run folder, which
# the next corner's run empties, so each corner's sweeps follow its own bench. By hand, never in CI.
model-sweeps: all
	@for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/gps_l1_lna.toml model --corner $$corner || exit 1; \
		$(PYTHON) -m gpslna.model sweep $(MODEL_RUNS)/$$corner/model.json --folder build/model || exit 1; \
	done

# two tones on the extracted transistors at tt beside the model fitted there, two ngspice runs of about 5 minutes
model-two-tone: all
	signoff sim signoff/gps_l1_lna.toml model --corner tt
	$(PYTHON) -m gpslna.model two-tone $(MODEL_RUNS)/tt/model.json --folder build/model

# lna_core and a drawn esd_rf with Magic's wire resistance beside capacitance only: the resistance of
# each RF path, and gain and noise figure at tt and at ff_hot, -20 C, 1.62 V. By hand, never in CI;
# 10 to 30 minutes on two cores.
.PHONY: rc-check
rc-check: all
	$(PYTHON) design/rc_check.py run -j 2
