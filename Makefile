XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv

# signoff runs the post scripts with the python3 it finds first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CELLS := mintx_edge mintx_bias mintx_dline mintx_core mintx_outbias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist layout layout-png pulse plots blocks window ones crossings pol-setup test check signoff clean

all: netlist

# the real-number model, built by Verilator
include model/model.mk

# the modulator through the kit's stock OpenROAD flow
include flow/flow.mk

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem, and undo in memory when several start in one second
build/netlist/%.spice: xschem/%.sch xschem/*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) --tcl 'set undo_type memory; set top_is_subckt 1' $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; exit 1; }
	@! grep -i "not found\|error" $@.log

build/netlist/mintx_core.spice: xschem/mintx_trigen.sch xschem/mintx_outstage.sch

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# the drawn core, from the kit's device generators
layout: build/layout/mintx_core.gds

build/layout/mintx_core.gds: layout/mintx_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/mintx_core.log 2>&1
	@grep "^DRC" build/layout/mintx_core.log
	@test -s $@

# KLayout's Python renders the committed picture
layout-png: build/layout/mintx_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/mintx_core_layout.png

# the whole generator at typical: the pulse bench, its figures, and a plot of pulse and spectrum
pulse: netlist $(VENV)/ready
	signoff sim signoff/mintx.toml pulse --corner tt
	python3 -m mintx.plot pulse build/signoff/mintx.sim.pulse/spec/pulse/tt doc/pulse_tt.png \
		--title "isolated pulse on the 50 ohm load, extracted core, tt (make pulse)"

# the datasheet's plots, from the last sign-off run (make signoff) and the trim sweep (make window)
RUNS := build/signoff/mintx/spec
plots: layout-png $(VENV)/ready
	python3 -m mintx.plot corners $(RUNS)/pulse doc/pulse_corners.png \
		--title "isolated pulse on the 50 ohm load, extracted core (make signoff)"
	python3 -m mintx.plot psd $(RUNS)/model doc/prbs_psd.png \
		--title "model PSD, 1024-bit PRBS at 1 Gb/s, mean pulse removed (make signoff)"
	python3 -m mintx.plot trim build/window doc/trim_curve.png \
		--title "stage delay against trim code, schematic lines (make window)"
	python3 -m mintx.plot modes $(RUNS)/logic/tt doc/modulator_modes.png \
		--title "mintx_mod driving the model at tt: five OOK, BPSK and PPM symbols each (logic bench, make signoff)"

# block benches that no specification row reads: stage delays and trim reach, lobe shapes
blocks: netlist $(VENV)/ready
	signoff sim signoff/mintx.toml dline --corner tt
	signoff sim signoff/mintx.toml core --corner tt

# the stage-delay window of each line and corner from a sweep of the trim code, both lines at one code,
# line N held to the positive pulse and line P to the negative one.
# Codes outside the window miss rows, so the sweep's exit status is left to mintx.window.
window: netlist $(VENV)/ready
	-signoff sim signoff/mintx.toml dline pulse pulse_neg --corner tt,slow,fast --at code_at=0,1,2,3,4,5,6,7 -j 3 --out build/window
	python3 -m mintx.window build/window doc/tau_window.rst --label "commit $$(git rev-parse --short HEAD)"

# the core's mean current into out in a long run of ones, which the pulse_ones bench feeds as DC.
# A missed row of the core bench must not stop the file; benches/ones.py fails on a missing figure.
ones: netlist $(VENV)/ready
	-signoff sim signoff/mintx.toml core --corner tt,slow,fast -j 3 --out build/ones
	python3 -m benches.ones build/ones/spec/core spice/ones.spice

# dline, core and pulse at the crossings of the supply, temperature and passive ranges
crossings: netlist $(VENV)/ready
	python3 -m benches.crossings build/crossings doc/crossings.rst --label "commit $$(git rev-parse --short HEAD)"

# the lead that pol needs over data at each corner, whose worst flow/constraint.sdc takes
pol-setup: netlist layout $(VENV)/ready
	signoff sim signoff/mintx.toml pol_setup --corner tt,slow,fast -j 3 --out build/pol_setup

test: $(VENV)/ready
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration whole; OPEN (all misses listed as pending) exits 0, FAIL and ERROR do not
signoff: netlist layout model $(VENV)/ready
	@echo "pending rows (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

clean:
	rm -rf build
