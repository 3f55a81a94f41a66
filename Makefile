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

.PHONY: all netlist sim cmfb r1 steps test pytest signoff pending clean

all: netlist sar-cosim

include tb/sar.mk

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

# ------------------------------------------------------------------------------
# Simulation outside sign-off
# ------------------------------------------------------------------------------
sim: netlist sar-cosim
	$(PYTHON) benches/chip.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

cmfb: netlist
	signoff sim signoff/filter.toml cmfb --corner typical

# Force pins driven at 10 ohm and at 1 kohm, typical corner
r1: netlist sar-cosim
	$(PYTHON) benches/chip.py --force-ohms 10 > build/r1_10ohm.txt
	$(PYTHON) benches/chip.py --force-ohms 1000 > build/r1_1kohm.txt
	@grep -H "code =\|fc_error_pct" build/r1_10ohm.txt build/r1_1kohm.txt

# Hold-voltage settling per bit and clock duty, calibrator alone
steps: netlist
	$(PYTHON) benches/calibrator_steps.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest sar-tb sar-reset signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist sar-cosim
	signoff run signoff/filter.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
