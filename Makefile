# ============================================================================
# Makefile      Cislane build, simulation, tests and sign-off
# ============================================================================

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON      ?= python3
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

CELLS       := $(basename $(notdir $(wildcard xschem/cislane_*.sch)))
NETLISTS    := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist rtl layout sim test signoff crossed plots clean

all: netlist rtl layout

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem writes its top level as a subcircuit only with top_is_subckt; a
# private HOME/.xschem keeps parallel runs from failing on a missing folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl: build/rtl/cislane_trim.vvp

build/rtl/cislane_trim.vvp: rtl/cislane_trim.sv rtl/cislane_trim_select.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Controller testbenches in Icarus, and the controller through the stock flow
.PHONY: logic flow

logic: build/python.stamp
	$(PYTHON) -m cislane.logic_bench

flow: build/python.stamp
	flow/run.sh build/flow

# ----------------------------------------------------------------------------
# Layout of the buffer core
# ----------------------------------------------------------------------------

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/cislane_buffer.gds build/extracted/cislane_buffer.merged.spice

build/layout/pcells.gds: layout/pcells.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/pcells.py -rd out=$@ > build/layout/pcells.log 2>&1

# Magic runs from the project root and writes no .mag files.
build/layout/cislane_buffer.gds: layout/patterns.tcl
build/layout/cislane_buffer.gds: layout/cislane_buffer.tcl build/layout/pcells.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cislane_buffer.tcl > build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# Magic writes every MOS finger as a device of its own, which made the lane
# 2.5 times slower to simulate, so parallel fingers are merged into one device.
build/extracted/cislane_buffer.merged.spice: build/layout/cislane_buffer.gds build/xschem/cislane_buffer.spice cislane/merge_fingers.py
	signoff extract signoff/cislane_buffer.toml cislane_buffer > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	$(PYTHON) -m cislane.merge_fingers build/extracted/cislane_buffer.spice $@

doc/figures/buffer_layout.png: build/layout/cislane_buffer.gds layout/figure.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/figure.py -rd gds=$< -rd out=$@ > build/layout/figure.log 2>&1

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------

# Python packages, installed once per requirements.txt
build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

sim: all build/python.stamp
	signoff sim signoff/cislane.toml lane --corner tt

test: all build/python.stamp
	$(PYTHON) -m pytest -q tests

signoff: all build/python.stamp
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# Crossed corners, outside CI: one signoff sim per corner for the benches
# without mismatch and one for the comparator's samples, then the page in doc/
# from the runs' own tables. A missed row does not stop the others.
CROSSED         := slow_cold_bcs fast_hot_wcs slow_cold_vcca_high slow_cold_vdd_high fast_hot_low
CROSSED_BENCHES := track startup lane dacstep
CROSSED_SAMPLES := 2
CROSSED_INPUTS  := $(NETLISTS) crossed/cislane_crossed.toml signoff/cislane.toml \
                   signoff/cislane.limits.toml spice/cislane.spice $(wildcard benches/*.sp)
CROSSED_TABLES  := $(foreach corner,$(CROSSED),build/signoff/crossed.$(corner)/spec/table.md \
                     build/signoff/crossed.$(corner).comp/spec/table.md)

crossed: $(CROSSED_TABLES)
	$(PYTHON) scripts/crossed_table.py $(CROSSED_SAMPLES) $(CROSSED) > doc/crossed_corners.md.new
	mv doc/crossed_corners.md.new doc/crossed_corners.md

build/signoff/crossed.%.comp/spec/table.md: $(CROSSED_INPUTS) | rtl
	@mkdir -p build/signoff
	-signoff sim crossed/cislane_crossed.toml comp --corner $* --samples $(CROSSED_SAMPLES) \
	  -j 2 --out build/signoff/crossed.$*.comp > build/signoff/crossed.$*.comp.log 2>&1
	@tail -n 2 build/signoff/crossed.$*.comp.log

build/signoff/crossed.%/spec/table.md: $(CROSSED_INPUTS) | rtl
	@mkdir -p build/signoff
	-signoff sim crossed/cislane_crossed.toml $(CROSSED_BENCHES) --corner $* \
	  -j 2 --out build/signoff/crossed.$* > build/signoff/crossed.$*.log 2>&1
	@tail -n 2 build/signoff/crossed.$*.log

# Model records, outside CI: the model bench at tt, the lane at a few tones
# with the same header and netlist, one after another, then doc/records.md
RECORD_TONES := 15 63 123

.PHONY: records
records: all build/python.stamp
	@mkdir -p build/signoff
	signoff sim signoff/cislane.toml model --corner tt -j 2 --out build/signoff/records.model
	$(PYTHON) scripts/model_records.py build/signoff/records.model/spec/model/tt $(RECORD_TONES)

# Follower diagnostics, outside CI: the core on a linear load at each corner,
# the whole core with the DAC held off its outputs, and the replica bench, each
# at input common modes of 1.3, 1.4 and 1.5 V
FOLLOWER_CORNERS := tt slow_hot slow_cold
FOLLOWER_CMS     := 1.3,1.4,1.5

.PHONY: follower replica-worth
follower: all build/python.stamp
	@mkdir -p build/signoff
	for corner in $(FOLLOWER_CORNERS); do \
	  signoff sim diagnostics/cislane_diagnostics.toml follower --corner $$corner \
	    --out build/signoff/follower.$$corner || exit 1; \
	done
	signoff sim diagnostics/cislane_diagnostics.toml follower_whole --corner tt --at dac_ideal=0,1 \
	  --at input_cm=$(FOLLOWER_CMS) -j 2 --out build/signoff/follower.whole
	signoff sim signoff/cislane.toml replica --corner tt --at input_cm=$(FOLLOWER_CMS) -j 2 \
	  --out build/signoff/follower.replica

# The lane with its replica plates open against joined, outside CI
WORTH_CORNERS := tt,slow_hot

replica-worth: all build/python.stamp
	@mkdir -p build/signoff
	signoff sim diagnostics/cislane_diagnostics.toml lane_open --corner $(WORTH_CORNERS) \
	  --at plates_open=0,1 -j 2 --out build/signoff/replica_worth
	$(PYTHON) scripts/replica_worth.py build/signoff/replica_worth $(WORTH_CORNERS)

# Datasheet curves, drawn from the last signoff run
plots: build/python.stamp
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
