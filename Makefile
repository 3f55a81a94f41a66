# ==============================================================================
# Makefile  Build, simulate and sign off litgm
# ==============================================================================

SHELL  := /bin/bash
CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
PYTHON ?= python3

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist sim test clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem, so make it first.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build
