# putik build and test

PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/home
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/putik.toml

.PHONY: all cells channel lane test pytest signoff clean

all: cells channel

# netlist each leaf schematic
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch cells/sym/nfet.sym cells/sym/pfet.sym cells/xschemrc
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# solve and optimise the coils, then write the channel netlist
channel: build/coil/chosen.json build/coil_channel.spice

build/coil/chosen.json build/coil_channel.spice &: $(wildcard coil/*.py)
	$(PYTHON) -m coil.optimise --out build/coil/chosen.json --spice build/coil_channel.spice

# the lane at the typical corner
lane: all
	signoff sim $(CONFIG) lane --corner tt

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
