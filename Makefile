PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
VENV := build/venv
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard circuits/*.sch)
NETLISTS := $(patsubst circuits/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlist logic lock plots test clean

all: netlist logic

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder, so it gets a home of its own
build/netlist/%.spice: circuits/%.sch
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# calibration logic as a d_cosim library
# vlnggen names its output after the first .v argument, so .sv sources give a bare .so
LOGIC_SOURCES := logic/calibration.sv logic/lock_detector.sv logic/registers.sv logic/sequencer.sv logic/blequa_logic.sv logic/loop_logic.sv

logic: build/logic/loop_logic.so

build/logic/loop_logic.so: $(LOGIC_SOURCES)
	rm -rf build/logic/vlnggen $@
	mkdir -p build/logic/vlnggen
	cd build/logic/vlnggen && ngspice vlnggen -- --top-module loop_logic $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	@test -f build/logic/vlnggen/.so || { tail -20 build/logic/vlnggen/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	cp build/logic/vlnggen/.so $@

# python packages the benches and tests import
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the main job: the whole loop on transistors at typical, calibrating from one band off
lock: setup netlist logic
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/blequa.toml loop_full --corner typ
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/python benches/plots.py lock build/signoff/blequa.sim.loop_full/spec/loop_full/typ doc/plots/lock_transient.png

plots: setup
	$(VENV)/bin/python benches/plots.py tuning build/signoff/blequa.sim.ring/spec/ring/typ doc/plots/tuning_curves.png
	$(VENV)/bin/python benches/plots.py lock build/signoff/blequa/spec/loop/typ doc/plots/lock_transient.png
	$(VENV)/bin/python benches/plots.py phase_noise build/signoff/blequa.sim.model/spec/model/typ doc/plots/phase_noise.png

# everything CI runs
test: setup netlist logic
	$(VENV)/bin/python -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; exit $$status
