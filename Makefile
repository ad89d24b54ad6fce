PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard circuits/*.sch)
NETLISTS := $(patsubst circuits/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist logic lock plots test clean

all: netlist logic

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: circuits/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# calibration logic as a d_cosim library
# vlnggen names its output after the first .v argument, so .sv sources give a bare .so
LOGIC_SOURCES := logic/calibration.sv logic/loop_logic.sv

logic: build/logic/loop_logic.so

build/logic/loop_logic.so: $(LOGIC_SOURCES)
	rm -rf build/logic/vlnggen $@
	mkdir -p build/logic/vlnggen
	cd build/logic/vlnggen && ngspice vlnggen -- --top-module loop_logic $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	@test -f build/logic/vlnggen/.so || { tail -20 build/logic/vlnggen/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	cp build/logic/vlnggen/.so $@
