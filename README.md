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
triode-device CMFB complete it. The common mode of each OTA's outputs is held
by a loop with gain: NMOS triodes on the two outputs are weighed against
triodes on vcm, with a detector current taken from vcm, and the error drives
NMOS sinks on both outputs through Miller capacitors. Its pull-down does not
depend on the pair's current, so the ladder has one operating point and comes
back from either rail. A small cross-coupled NMOS cell (gneg) on each
OTA output of the two terminated nodes cancels about half of that output's
conductance, which holds the pass-band gain. The OTA is drawn in Magic by
layout/ota.tcl (doc/layout.md), and every bench simulates its extraction. The
other leaf cells are xschem schematics in xschem/, and the levels
above them (filter_core, filter, calibrator, chip) are hand-written SPICE in
spice/. The search logic is rtl/sar.sv, cosimulated in ngspice through d_cosim
on Icarus.

## 2. Results

Every figure below is from the clean-clone CI run of commit 2e6ebcc on
2026-12-25 (.ci/run with an empty HOME, started at 08:31 and done in 31
minutes 43 seconds on this 8-core machine with nothing else running, of which
the spec group of `signoff run signoff/filter.toml` took 1587 s). The CI run
of commit 87021cd, whose chip bench still ran the search logic in runs 2 and
3, gave the same figures in 30 minutes 59 seconds; that of commit be207c0 hung
in run 2 (doc/notes/cosim_hang.md) and was stopped. It ended
SIGNOFF PASS ota and SIGNOFF OPEN filter: every row of the specification
passed at the five locked corners, the project's replica-junction row failed
at cold_high, and all that failed is listed in signoff/pending. The faults
check caught all four planted faults (a DAC bit at half weight, a well tap
left out of the layout, pass B's decision left uninverted in the logic, and
half of the switched capacitor drawn with three squares instead of four). The
chip bench simulates the whole circuit, logic included, with the OTA
extracted from its Magic layout and every other cell from its schematic; the
layout check (DRC, LVS, extraction) covers the OTA alone. doc/datasheet.md,
generated from this run by `make datasheet`, gives every row at every corner.

| Figure (chip bench) | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| process, temperature, supply, MIM | tt 27 C 1.8 V | ss -40 C 1.62 V high | ff 85 C 1.98 V low | fs 85 C 1.62 V high | sf -40 C 1.98 V high |
| calibrated code | 20 | 20 | 17 | 45 | 18 |
| cut-off error, calibrated (%) | +0.20 | -1.32 | -1.03 | +3.15 | -1.78 |
| cut-off error at code 20 (%) | +0.20 | -1.32 | +4.80 | -23.88 | +2.06 |
| gain at 100 kHz (dB) | -6.52 | -6.68 | -6.45 | -6.82 | -6.56 |
| pass-band ripple (dB) | 0.59 | 0.63 | 0.81 | 0.49 | 0.68 |
| attenuation from 2.71 MHz (dB) | 40.0 | 39.8 | 40.1 | 39.8 | 40.0 |
| notch (MHz) | 3.11 | 3.09 | 3.06 | 3.25 | 3.08 |
| THD (dB) | -45.3 | -42.9 | -46.7 | -45.3 | -42.7 |
| output noise (uV rms, clock stopped) | 120 | 103 | 138 | 115 | 106 |
| supply current (mA) | 0.93 | 0.85 | 0.91 | 1.43 | 0.90 |
| start-up (us) | 0.41 | 0.79 | 0.17 | 0.30 | 0.72 |
| search settled (us) | 36.9 | 36.9 | 36.9 | 36.9 | 36.9 |
| ladder junction, forward (V) | 0.079 | 0.165 | -0.015 | -0.023 | 0.235 |
| replica junction, forward (V) | 0.109 | 0.190 | 0.027 | 0.004 | 0.262 |

Over the ten fixed mismatch seeds of the fc_error_mismatch row at typical,
the calibrated cut-off error has a mean of +0.99%, a standard deviation of
1.18% and its worst at +2.77%. The search removes only the error that the
replica and the ladder share; the local mismatch between them stays
(doc/runs.md, Sec. 5). The CMFB loop's phase margin is at least 75.9 degrees,
and the node common mode comes back from the rail to within 16.0 mV of vcm
(cm_recover). The OTA bench, on the extracted OTA, gives Gm at code 63 from
45.9 uS (hot_low) to 72.3 uS, and a least Gm step between codes of 0.15%
(hot_low).

The error-and-noise model (litgm/model.py), fitted at each corner by the
model bench, agrees with a transistor AC of the filter within 1.72% (hot_low,
code 63) at codes 0, 20, 63 and its own code, against the specification's 2%.
It also gives the ladder junction within 3 mV and the noise within 4% of the
chip bench (doc/runs.md, Sec. 14). Outside the locked corners it missed 2%
once, at code 63 of the crossing sf -40 C 1.62 V (+2.61%), and its calibrated
code lies one or two codes from the chip bench's at seven of eleven corners,
so its calibrated cut-off can stand 3 to 5% from the transistors' there
(doc/runs.md, Sec. 18). The search logic went through the stock
OpenROAD flow with no route violation, 19.98 ns of setup slack (set by the
reset input's 20 ns bound) and 0.120 ns of hold slack at the slow and fast corners with a 5% derate.

Missed, as signoff/pending lists them with their attempts: the replica's
junction row at cold_high (0.262 V against 0.25 V), the stretch rows (the
cut-off within 2%, missed at hot_low with +3.15%; THD below -50 dB, missed at
every corner; Gm at code 63 10% over need, 45.9 uS against 48.4 uS at
hot_low), the DAC step at the calibrated code (up to 1.62% against 1.5%), the
pair's saturation margin at hot_low, the 0.20 V junction target of the
five-corner plan, the CPU time of one chip run (about 12 minutes against 6)
and of CI (31 minutes 43 seconds against 30), two of the 13 crossings and one
of the 30 mismatch seeds (both at the start-up check, from the static node
common mode). Splitting the input stage into two OTAs met the THD stretch row
at four corners but was reverted, because it changes the mismatch draws and
one of CI's ten seeds then meets the same start-up check (doc/runs.md,
Sec. 17).

Outside CI, all 13 crossings were run by make crossings on commit 60d1c92
(doc/runs.md, Sec. 9): 11 meet every locked row, with the cut-off from -2.57
to +1.80% and THD at -41.34 dB at worst, and miss the replica-junction row at
sf -40 C (0.253 and 0.262 V); ss 85 C 1.62 V with high MIM and fs 85 C 1.98 V
stop at the start-up check, with the node common mode 21.4 and 20.5 mV from
vcm against a 20 mV band. The 30-seed mismatch run at typical (make mismatch
SAMPLES=30 on commit ccb159e) gave figures at 29 seeds, all within 4% after
calibration (mean +0.53%, sd 1.20%, worst +2.77%, 1.29% rms against the 0.8%
aimed at); seed 12 stopped at the same start-up check (doc/runs.md, Sec. 10).
Three attempts on that node common mode are in doc/runs.md, Sec. 13. The
model's yield over 200 draws (make yield) puts 92.5% of parts within 4% and
50% within 2%, with the worst at +6.2%, more pessimistic than the transistor
run (doc/runs.md, Sec. 15). With the force pins driven through 10, 100 and
300 ohm the code stays at 20 (make -j3 r1, Sec. 1).

## 3. Using it

The five commands below are the usual way in. Each runs from a clean clone
after the set-up that .ci/run does (make all: netlists, the logic's
cosimulation build, the layout and its extraction).

| Command | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40` | chip bench outside sign-off at any kit corner (VDD=1.62 and RESCAP=high set the supply and the MIM corner); uses the extracted OTA once `make pex` has run |
| `make layout && make pex` | draws the OTA in Magic (build/layout) and extracts it, capacitance only, without Magic's linear n-well term (build/pex) |
| `make model CORNER=ss` | fits the error-and-noise model at one corner and prints its parameters, their residuals, the calibration's trials, THD against tone amplitude and the model's figures beside a transistor AC of the filter |
| `make yield DRAWS=200` | draws per-OTA Gm, capacitor and offset errors with the spreads of a 30-sample transistor mismatch run of the OTA bench, calibrates each draw through the model at typical, and prints the share within 4% and 2% |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/datasheet/ from the last `signoff run signoff/filter.toml` in build/signoff and the recorded runs in doc/recorded.csv |

Other targets:

| Command | What it does |
|---|---|
| `make test` | pytest, the logic's benches, and `signoff run` on signoff/ota.toml and signoff/filter.toml, whole |
| `make sar-flow` | the search logic through the stock OpenROAD flow (flow/, output in build/flow) at the slow and fast Liberty corners with a 5% derate |
| `make margin` | the pair's saturation margin against code at the five locked corners (schematic, device probes) |
| `make crossings` | the chip bench once at each of 13 crossing corners, one run at a time, and one table |
| `make mismatch SAMPLES=30` | the chip bench over fixed mismatch seeds at typical, with the spread of the calibrated and uncalibrated cut-off |
| `make -j3 r1` | the chip bench at typical with the force pins driven through 10, 100 and 300 ohm |

`make cmfb`, `make steps` (hold-voltage settling and clock duty) and
`make pending` complete the list.

## 4. Required tools

The project needs ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog,
Yosys, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3 with
NumPy, Matplotlib and pytest, the sky130A kit under $PDK_ROOT, and the
`signoff` command. signoff is the project's sign-off: only its last line,
SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

## 5. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/datasheet.md | the datasheet, generated by `make datasheet` |
| doc/runs.md | runs outside CI: the OTA attempts, the per-group mismatch run, the temperature drift, the DAC step, the crossings, the 30-seed runs, the chip run's CPU time, the model at five corners and the yield |
| doc/recorded.csv | the recorded runs' figures that the datasheet quotes |
| doc/layout.md | the OTA's floorplan, its extraction and how the well is counted once |
| doc/notes/ | design failures met on the way, with cause and fix |
| signoff/pending | rows not met and parts not built yet |
