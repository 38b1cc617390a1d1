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

# Crossed corners, outside CI: one signoff sim per corner, then the page in
# doc/ from the runs' own tables. A missed row does not stop the others.
CROSSED         := slow_cold_bcs fast_hot_wcs slow_cold_vcca_high slow_cold_vdd_high fast_hot_low
CROSSED_BENCHES := track startup lane dacstep comp
CROSSED_SAMPLES := 2

crossed: all
	@mkdir -p build/signoff
	@for corner in $(CROSSED); do \
	  signoff sim crossed/cislane_crossed.toml $(CROSSED_BENCHES) --corner $$corner \
	    --samples $(CROSSED_SAMPLES) -j 2 --out build/signoff/crossed.$$corner \
	    > build/signoff/crossed.$$corner.log 2>&1; \
	  tail -n 2 build/signoff/crossed.$$corner.log; \
	done
	$(PYTHON) scripts/crossed_table.py $(CROSSED_SAMPLES) $(CROSSED) > doc/crossed_corners.md.new
	mv doc/crossed_corners.md.new doc/crossed_corners.md

# Datasheet curves, drawn from the last signoff run
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
