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

.PHONY: all netlist rtl sim test signoff crossed plots clean

all: netlist rtl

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

build/rtl/cislane_trim.vvp: rtl/cislane_trim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------

sim: all
	signoff sim signoff/cislane.toml lane --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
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

# Datasheet curves, drawn from the last signoff run
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
