# putik build and test

PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/home
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/putik.toml

.PHONY: all packages cells channel lane lane-wire2 coupling clock-seeds crossings r2-sweep test pytest signoff check-search check-model check-flow-tx clean

all: cells channel

# install the pinned Python packages into the Python that runs the benches
# pip leaves a package that already has its pinned version alone, so a second run costs a few seconds.
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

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

# the lane at the typical corner through signoff, its progress shown as it runs
lane: packages all
	@benches/follow_sim.sh $(CONFIG) lane tt

# the lane at every corner with the amplifiers' and delay line's wire loads doubled, corners side by side, then its tables
# Every corner runs even when one fails, and each output ends with the lane's exit status, so
# that the table reads a failed corner as failed instead of losing it.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
lane-wire2: all
	@mkdir -p runs/wire2
	for corner in $(CORNERS); do \
	  echo "lane-wire2: $$corner"; \
	  ( $(PYTHON) benches/lane.py --corner $$corner --wire-sa 2 --wire-dly 2 --dir build/wire2/$$corner \
	    > runs/wire2/$$corner.txt 2>&1; \
	    echo "lane exit status $$?" >> runs/wire2/$$corner.txt ) & \
	done; wait
	$(PYTHON) benches/wire2_table.py runs/wire2 --update runs/wire2.md

# the lowest coupling scale at which the model still trains and carries 10^6 bits, at every corner
# side by side, then its table
# Each output ends with the bench's exit status, so that the table reads a failed corner as failed.
COUPLING_DIR ?= build/coupling
coupling: all
	@mkdir -p runs/coupling
	for corner in $(CORNERS); do \
	  echo "coupling: $$corner"; \
	  ( $(PYTHON) benches/coupling.py --corner $$corner --dir $(COUPLING_DIR)/$$corner \
	    > runs/coupling/$$corner.txt 2>&1; \
	    echo "coupling exit status $$?" >> runs/coupling/$$corner.txt ) & \
	done; wait
	$(PYTHON) benches/coupling.py --table runs/coupling

# the forwarded clock path over 24 mismatch seeds of the clock amplifier at every corner
clock-seeds: all
	@mkdir -p build/clock-seeds
	@failed=0; for corner in $(CORNERS); do \
	  echo "clock-seeds: $$corner"; \
	  SIGNOFF_DIR=build/clock-seeds/$$corner $(PYTHON) benches/clock_path.py --corner $$corner --seeds 1-24 \
	    > build/clock-seeds/$$corner.txt 2>&1 || { echo "clock-seeds: $$corner failed"; failed=1; }; \
	  grep -E '^(seeds_failed|lobe_margin_min_mv|hold_margin_min_mv|worst_seed) = ' build/clock-seeds/$$corner.txt; \
	done; exit $$failed

# the phase search with the clock path's fixed delay swept over one UI at ff_hot, on the model
r2-sweep: all
	SIGNOFF_CORNER=ff_hot $(PYTHON) benches/logic.py --clock-sweep --dir build/r2-sweep

# crossing runs: train on the model at one end of supply and temperature, run at the other
.PHONY: drift
DRIFT_RUNS := tt_low_hot:tt_high_cold tt_high_cold:tt_low_hot ss_hot:ss_high_cold ss_high_cold:ss_hot \
	ff_low_hot:ff_cold ff_cold:ff_low_hot
drift: all
	@mkdir -p build/drift
	@failed=0; for pair in $(DRIFT_RUNS); do \
	  train=$${pair%%:*}; run=$${pair##*:}; \
	  echo "drift: train at $$train, run at $$run"; \
	  $(PYTHON) benches/drift.py --train $$train --run $$run --strict \
	    > build/drift/$$train-to-$$run.txt 2>&1 || { echo "drift: $$train to $$run failed"; failed=1; }; \
	  grep -E '^(errors|pulse_min_mv|move_worst_ps|cpu_s) = ' build/drift/$$train-to-$$run.txt; \
	done; exit $$failed

# every block's shortest bench at the crossed corners, outside sign-off, into build/crossings
# The clock path runs after every other bench, because its cell is being redesigned.
CROSSING_CORNERS := ff_low_hot ss_high_cold ss_cold_rc_fast ss_hot_rc_fast ff_cold_rc_slow \
  ff_hot_rc_slow tt_r_high_c_low ss_cold_r_high_c_low ff_hot_r_high_c_low
CROSSING_BENCHES := coil tx delay sa_offset aperture r1_gate model
crossings: $(CROSSING_CORNERS:%=crossed-clock-%)
	$(PYTHON) benches/crossings.py summary --dir build/crossings

crossed-blocks-%: all
	@mkdir -p build/crossings/$*
	@for bench in $(CROSSING_BENCHES); do \
	  $(PYTHON) benches/crossings.py run --corner $* --bench $$bench --dir build/crossings/$* \
	    || echo "crossings: $$bench failed at $*, going on"; \
	done

crossed-clock-%: | $(CROSSING_CORNERS:%=crossed-blocks-%)
	@$(PYTHON) benches/crossings.py run --corner $* --bench clock_path --dir build/crossings/$* \
	  || echo "crossings: clock_path failed at $*, going on"

test: packages all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# the phase search's eye cases on the model's made-up parameters, a short check of the logic
check-search:
	$(PYTHON) benches/logic.py --synthetic --only eye --strict --dir build/check-search

# the model bench at ss_hot, where the data pulse has the least room, a short check of the circuits
check-model: all
	$(PYTHON) benches/model.py --corner ss_hot --strict --dir build/check-model

# the transmit block through the stock flow to the end of placement, a short check of its constraints
check-flow-tx:
	$(PYTHON) benches/flow.py --blocks putik_tx --placement --dir build/check-flow-tx

clean:
	rm -rf build
