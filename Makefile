# Loch-Heron GPS L1 LNA macro

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := lna_core cgm_bias bias_mirror env_detector test_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic python test signoff contour-check clean

all: netlists logic python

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

signoff: all
	signoff run signoff/gps_l1_lna.toml

clean:
	rm -rf build

# contour method's least-current point in ngspice, printed beside the script's prediction
contour-check: python
	@mkdir -p build/contour
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > build/contour/.spiceinit
	$(PYTHON) design/contour.py --plot none | tail -n 12
	cd build/contour && ngspice -b $(abspath design/contour_check.sp) | grep -E '^(i_ma|gain_db|s11_worst_db|nf_db) '
