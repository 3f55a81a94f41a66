# litgm

litgm is a self-calibrating 1 MHz fully differential elliptic Gm-C low-pass
filter for SKY130 radio receivers. Seven gate-and-bulk-driven PMOS OTAs and MIM
capacitors simulate a doubly terminated third-order LC ladder (0.5 dB ripple,
1 MHz pass-band edge, 40 dB from 2.71 MHz). After reset a replica of two more OTAs, each
taking half of a 250 mV reference, is balanced against a switched-capacitor
resistor clocked at 4 MHz. A two-pass successive-approximation search then
sets one 6-bit code that scales the bias current of all nine OTAs, so the
cut-off follows a capacitor ratio and the clock. It runs from 1.62 to 1.98 V and -40 to 85 C.

## 1. Block diagram

```
 inp,inn ──► [ filter_core: 7 x ota, 5 x gneg, MIM, well diodes ] ──► outp,outn
                        ▲ pbias, nbias
 ibias ───► [ bias_dac ] ◄── code[5:0] ── [ sar (SystemVerilog) ] ◄── rst_n
                        │                     ▲ cmp   │ chop, strobe_en
 refp,refn (sense) ─► [ chopper ] ─► [ 2 x replica ota ] ─► [ C_h ] ─► [ strongarm ]
 frefp,frefn (force) ► [ chopper ] ─► [ sc_resistor ] ──┘              ▲
 clk 4 MHz ──► [ clock_phases: phi1, phi2, strobe at the end of phi2 ] ┘
```

Each OTA shifts its inputs down with nfet_01v8 source followers onto a
pfet_01v8_lvt pair whose devices sit in their own n-wells, tied crossed to the
opposite inputs. A PMOS tail, plain nfet_01v8_lvt output mirrors and
triode-device CMFB complete it. A small cross-coupled NMOS cell (gneg) on each
OTA output of the two terminated nodes cancels about half of that output's
conductance, which holds the pass-band gain. The OTA is drawn in Magic by
layout/ota.tcl (doc/layout.md), and every bench simulates its extraction. The
other leaf cells are xschem schematics in xschem/, and the levels
above them (filter_core, filter, calibrator, chip) are hand-written SPICE in
spice/. The search logic is rtl/sar.sv, cosimulated in ngspice through d_cosim
on Icarus.

## 2. Results

RESULTS_PLACEHOLDER

## 3. Using it

The commands below cover normal work. Each runs from a clean clone after the
set-up that .ci/run does.

| Command | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40 VDD=1.62 RESCAP=high` | chip bench outside sign-off at any kit corner; uses the extracted OTA once `make pex` has run |
| `make layout && make pex` | draws the OTA in Magic (build/layout) and extracts it, capacitance only, without Magic's linear n-well term (build/pex) |
| `make test` | pytest, the logic's benches, and `signoff run` on signoff/ota.toml and signoff/filter.toml, whole |
| `make margin` | the pair's saturation margin against code at the five locked corners (schematic, device probes) |
| `make crossings` | the chip bench once at each of 13 crossing corners, one run at a time, and one table |
| `make mismatch SAMPLES=30` | the chip bench over fixed mismatch seeds at typical, with the spread of the calibrated and uncalibrated cut-off |

Other targets are `make cmfb`, `make r1` (force pins at 10 ohm and at 1 kohm),
`make steps` (hold-voltage settling and clock duty) and `make pending`. The
model, `make yield` and `make datasheet` are not built yet.

## 4. Required tools

The project needs ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog,
Yosys, Python 3 with NumPy and pytest, the sky130A kit under $PDK_ROOT, and
the `signoff` command. signoff is the project's sign-off: only its last line,
SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

## 5. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/runs.md | runs outside CI: the OTA attempts, the per-group mismatch run, the temperature drift |
| doc/layout.md | the OTA's floorplan, its extraction and how the well is counted once |
| doc/notes/ | design failures met on the way, with cause and fix |
| signoff/pending | rows not met and parts not built yet |
