# ==============================================================================
# Makefile  Build, simulate and sign off litgm
# ==============================================================================

SHELL  := /bin/bash
CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
RESCAP ?=
PYTHON ?= python3
SAMPLES ?= 30

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist sim model yield cmfb r1 steps crossings mismatch offsets margin test pytest \
        signoff pending datasheet clean

all: netlist sar-cosim pex

include tb/sar.mk
include flow/flow.mk

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem, so make it first.
# A symbol that xschem cannot find leaves only a comment line
# "*  NAME -  SYMBOL  IS MISSING !!!!" and exit status 0, so the netlist is
# searched for it and removed when found.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@
	@if grep -n 'IS MISSING' $@ >&2; then \
	  rm -f $@; echo "$<: missing symbol, netlist removed" >&2; exit 1; fi

# ------------------------------------------------------------------------------
# Simulation outside sign-off
# ------------------------------------------------------------------------------
# RESCAP is typical, high or low; left empty, header.sh chooses by process.
sim: netlist sar-cosim
	$(PYTHON) benches/chip.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)$(if $(RESCAP), --rescap $(RESCAP))$(if $(BW), --bw)

cmfb: netlist
	signoff sim signoff/filter.toml cmfb --corner typical

# Error-and-noise model at one corner: fitted parameters, residuals, figures.
# BW=1 runs it in the 500 kHz mode.
model: netlist
	$(PYTHON) benches/model.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)$(if $(RESCAP), --rescap $(RESCAP))$(if $(BW), --bw)

# Cut-off yield after calibration through the model at typical, in the 1 MHz
# and the 500 kHz mode, with each OTA's local spread and the bias DAC's, drawn
# once a chip, from mismatch runs of the two OTA benches. The 500 kHz mode runs
# one half of each OTA, drawn with sqrt(2) times the whole OTA's local spread.
# JOBS caps the cores of the mismatch runs (0 leaves it to signoff).
DRAWS ?= 200
JOBS  ?= 0
yield: netlist
	$(PYTHON) benches/cutoff_yield.py --draws $(DRAWS) --samples $(SAMPLES) --jobs $(JOBS)

# Force pins frefp, frefn driven through 10, 100 and 300 ohm, typical corner.
# make -j3 r1 runs the three at once.
R1_OHMS := 10 100 300

r1: $(R1_OHMS:%=build/r1/%ohm.txt)
	@grep -H "^code =\|^fc_error_pct =" $^

build/r1/%ohm.txt: netlist sar-cosim
	@mkdir -p build/r1
	$(PYTHON) benches/chip.py --force-ohms $* > $@.part && mv $@.part $@

# Hold-voltage settling per bit and clock duty, calibrator alone. BW=1 runs
# the 500 kHz mode.
steps: netlist
	$(PYTHON) benches/calibrator_steps.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)$(if $(BW), --bw)

# ------------------------------------------------------------------------------
# Runs over corners and samples, one ngspice at a time
# ------------------------------------------------------------------------------
# The chip bench at each crossing listed in benches/samples.py, figures in
# build/crossings/NAME.txt, then one table. DRY=1 prints the runs only;
# ONLY="NAME ..." runs those crossings alone. BW=1 runs the 500 kHz mode into
# build/crossings_bw. `benches/samples.py crossings
# --table-only` tables the files of the last run again.
crossings: netlist sar-cosim
	$(PYTHON) benches/samples.py crossings $(if $(BW),--bw) $(if $(DRY),--dry-run) $(if $(ONLY),--only $(ONLY))

# Mismatch samples of the chip bench at typical (BW=1: the chip_bw bench of the
# 500 kHz mode), then the spread of the cut-off error. The summary runs even where signoff sim failed, and the target fails
# if either did. signoff sim leaves each sample's output in
# build/signoff/NAME.sim.chip/spec/chip/typical_sample_K/command.log. That
# folder is removed first, because a run that signoff refuses leaves the last
# run's samples in place.
MISMATCH_CONFIG ?= signoff/filter.toml
MISMATCH_BENCH  := chip$(if $(BW),_bw)
MISMATCH_DIR    := build/signoff/$(basename $(notdir $(MISMATCH_CONFIG))).sim.$(MISMATCH_BENCH)
mismatch: netlist sar-cosim
	rm -rf $(MISMATCH_DIR)
	signoff sim $(MISMATCH_CONFIG) $(MISMATCH_BENCH) --corner typical --samples $(SAMPLES)$(if $(JOBS), -j $(JOBS)); \
	status=$$?; \
	$(PYTHON) benches/samples.py mismatch --samples $(SAMPLES) $(if $(BW),--bw) \
	  --folder $(MISMATCH_DIR)/spec/$(MISMATCH_BENCH) || exit 1; \
	if [ $$status -ne 0 ]; then echo "signoff sim exited $$status" >&2; fi; exit $$status

# Offsets of the calibration's comparator and replica over mismatch samples at
# typical, then their spreads and the passes' spread in codes. The summary and
# the exit status follow the mismatch target. SAMPLES=0 runs nominal devices.
OFFSETS_DIR := build/signoff/filter.sim.cal_offsets
offsets: netlist
	rm -rf $(OFFSETS_DIR)
	signoff sim signoff/filter.toml cal_offsets --corner typical --samples $(SAMPLES); \
	status=$$?; \
	$(PYTHON) benches/cal_offsets.py --samples $(SAMPLES) \
	  --folder $(OFFSETS_DIR)/spec/cal_offsets || exit 1; \
	if [ $$status -ne 0 ]; then echo "signoff sim exited $$status" >&2; fi; exit $$status

# Saturation margin of the OTA's pair at the corners of the locked limits
margin: netlist
	$(PYTHON) benches/samples.py margin $(if $(DRY),--dry-run)

# ------------------------------------------------------------------------------
# Layout and extraction of the OTA
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout pex

layout: build/layout/ota_half.mag

# Magic exits 0 after a Tcl error, so the old views are removed first and the
# new ones tested for. The script exits 1 on any Magic DRC error.
build/layout/ota_half.mag: layout/ota_half.tcl
	@rm -f build/layout/ota_half.mag build/layout/ota_half.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s build/layout/ota_half.mag && test -s build/layout/ota_half.gds

# Capacitance only, the netlist that sign-off simulates for each half of the
# OTA. Each set of parallel fingers becomes one instance of m = N with the
# fingers' summed junctions and mult = N for the kit's mismatch, which took the
# whole OTA from 88 instances to 26 and a chip run to about half its CPU time
# (Recorded runs, Sec. 12). Shorted dummies and coupling capacitors under
# 0.1 fF are left out, which takes a fifth off a chip run with the OTA in halves
# (Recorded runs, Sec. 37). The n-well's area capacitance to the substrate is left out, because the kit's ps2nw diode one
# level up carries each pair well. Magic reads a copy of the kit's technology
# file with that value set to zero, made in a temporary folder and removed after
# the run. The copy fails if the kit's file has no such line or gains an n-well
# perimeter term.
MAGICTECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
PEX_PORTS := inp inn outp outn senp senn vcm pbias nbias en z vdd vss

define PEX_TCL
crashbackups stop
if {[catch {
    tech load $$env(PEX_DIR)/sky130A.tech
    if {[tech filename] ne "$$env(PEX_DIR)/sky130A.tech"} {error "wrong technology file"}
    drc off
    cd $$env(PEX_DIR)
    gds read $$env(PEX_GDS)
    load ota_half
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0.1
    ext2spice -o ota_half.spice
} problem]} {
    puts "pex: $$problem"
    exit 1
}
quit -noprompt
endef
export PEX_TCL

pex: build/pex/ota_half.spice

build/pex/ota_half.spice: build/layout/ota_half.mag scripts/merge_parallel.py
	@rm -f $@ && mkdir -p build/pex
	@set -e; \
	export PEX_DIR=$$(mktemp -d) PEX_GDS=$(CURDIR)/build/layout/ota_half.gds; \
	trap 'rm -rf "$$PEX_DIR"' EXIT; \
	sed -E 's/^(defaultareacap[[:space:]]+nwell[[:space:]].*[[:space:]])[0-9.]+$$/\10/' \
	  $(MAGICTECH) > $$PEX_DIR/sky130A.tech; \
	zeroed=$$(grep -cE '^defaultareacap[[:space:]]+nwell[[:space:]].*[[:space:]]0$$' $$PEX_DIR/sky130A.tech || true); \
	if [ "$$zeroed" -eq 0 ] || grep -E '^[[:space:]]*(defaultperimeter|perimc|areacap)[[:space:]]+[^[:space:]]*nwell' \
	    $$PEX_DIR/sky130A.tech >&2; then \
	  echo "pex: the n-well capacitance of $(MAGICTECH) is not as expected" >&2; exit 1; fi; \
	printf '%s\n' "$$PEX_TCL" > $$PEX_DIR/pex.tcl; \
	echo "magic -dnull -noconsole -rcfile $(MAGICRC) pex.tcl, n-well area capacitance zero in $$zeroed styles"; \
	(cd $$PEX_DIR && magic -dnull -noconsole -rcfile $(MAGICRC) pex.tcl < /dev/null > pex.log 2>&1) || \
	  { tail -n 20 $$PEX_DIR/pex.log >&2; exit 1; }; \
	if ! grep -qx '.subckt ota_half $(PEX_PORTS)' $$PEX_DIR/ota_half.spice; then \
	  tail -n 20 $$PEX_DIR/pex.log >&2; echo "pex: no ota_half subcircuit with the schematic's ports" >&2; exit 1; fi; \
	tail -n +2 $$PEX_DIR/ota_half.spice > $$PEX_DIR/flat.spice; \
	{ echo "* ota_half, capacitance extracted by Magic with no n-well area capacitance, parallel"; \
	  echo "* fingers merged by scripts/merge_parallel.py (generated by make pex)"; \
	  $(PYTHON) scripts/merge_parallel.py $$PEX_DIR/flat.spice; } > $@.part; \
	mv $@.part $@

# The committed picture of the layout, remade by hand after a change
doc/ota_layout.png: build/layout/ota_half.mag
	$(PYTHON_EXE) -c 'import klayout.lay as lay; view = lay.LayoutView(); \
	  view.load_layout("build/layout/ota_half.gds", 0); \
	  view.load_layer_props("$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp"); \
	  view.max_hier(); view.zoom_fit(); view.save_image("$@", 600, 1090)'

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest sar-tb sar-reset signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even where the first fails, and either failing fails
# the target.
signoff: netlist sar-cosim pex
	status=0; \
	signoff run signoff/ota.toml || status=1; \
	signoff run signoff/filter.toml || status=1; \
	exit $$status

pending:
	@cat signoff/pending

# doc/datasheet.md and its plots from the last sign-off run of the filter. That
# run takes half an hour on every core, so it is not started here.
datasheet:
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
