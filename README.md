# litgm

litgm is a self-calibrating 1 MHz fully differential elliptic Gm-C low-pass
filter for SKY130 radio receivers. Eight gate-and-bulk-driven PMOS OTAs and MIM
capacitors simulate a doubly terminated third-order LC ladder (0.5 dB ripple,
1 MHz pass-band edge, 40 dB from 2.71 MHz). The input takes two of them, each
driven by one side of the input against vcm, so that it sees half the input
swing as the inner OTAs do. After reset a replica of two more OTAs, each
taking half of a 250 mV reference, is balanced against a switched-capacitor
resistor clocked at 4 MHz. A two-pass successive-approximation search then
sets one 6-bit code that scales the bias current of all ten OTAs, so the
cut-off follows a capacitor ratio and the clock. It runs from 1.62 to 1.98 V and -40 to 85 C.

## 1. Block diagram

```
 inp,inn ──► [ filter_core: 8 x ota, 6 x gneg, MIM, well diodes ] ──► outp,outn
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

Every figure below is from the clean-clone CI run of commit c3c1582 on
2026-12-25 (.ci/run with an empty HOME, started at 16:23 and done in 28
minutes 58 seconds on this 8-core machine with nothing else running, 12136 s
user and 98 s system, 203.9 CPU-minutes in all; the spec group of
`signoff run signoff/filter.toml` took 1518 s). The same simulations took 13
minutes 44 seconds and 90.1 CPU-minutes in the clean-clone run of commit
0159cd1 on the machine of an earlier session, so a CPU-second on this one
does less than half the work. It ended SIGNOFF PASS ota and SIGNOFF OPEN
filter: every row of the specification passed at the five locked corners, the
project's replica-junction row failed at cold_high and the model's
calibrated cut-off at hot_low, and all that failed is listed in
signoff/pending. The faults check caught three of the four planted faults (a
DAC bit at half weight, a well tap left out of the layout, pass B's decision
left uninverted in the logic). The fourth, half of the switched capacitor
drawn with three squares instead of four, breaks the model's cut-off row,
which already fails at hot_low, so it stands in signoff/pending until that
row is met. The chip bench simulates the whole circuit, logic included, with
the OTA extracted from its Magic layout and every other cell from its
schematic; the layout check (DRC, LVS, extraction) covers the OTA alone.
doc/datasheet.md, generated from this run by `make datasheet`, gives every
row at every corner.

| Figure (chip bench) | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| process, temperature, supply, MIM | tt 27 C 1.8 V | ss -40 C 1.62 V high | ff 85 C 1.98 V low | fs 85 C 1.62 V high | sf -40 C 1.98 V high |
| calibrated code | 21 | 20 | 18 | 55 | 18 |
| cut-off error, calibrated (%) | +0.13 | -1.27 | -1.27 | -1.32 | +0.32 |
| cut-off error at code 20 (%) | -1.46 | -1.27 | +2.03 | -26.47 | +3.61 |
| gain at 100 kHz (dB) | -6.65 | -6.83 | -6.58 | -6.86 | -6.71 |
| pass-band ripple (dB) | 0.50 | 0.61 | 0.72 | 0.58 | 0.48 |
| attenuation from 2.71 MHz (dB) | 39.9 | 39.7 | 40.0 | 39.7 | 39.8 |
| notch (MHz) | 3.15 | 3.15 | 3.10 | 3.23 | 3.18 |
| THD (dB) | -45.3 | -42.8 | -46.7 | -44.3 | -42.7 |
| output noise (uV rms, clock stopped) | 144 | 124 | 162 | 159 | 124 |
| supply current (mA) | 1.05 | 0.94 | 1.03 | 1.77 | 1.01 |
| start-up (us) | 1.43 | 1.17 | 1.40 | 2.03 | 0.97 |
| search settled (us) | 36.9 | 36.9 | 36.9 | 36.9 | 36.9 |
| ladder junction, forward (V) | 0.081 | 0.165 | -0.013 | -0.003 | 0.235 |
| replica junction, forward (V) | 0.109 | 0.190 | 0.027 | 0.025 | 0.262 |

Over the ten fixed mismatch seeds of the fc_error_mismatch row at typical,
the calibrated cut-off error has a mean of +0.01%, a standard deviation of
0.90% and its worst at -1.93%, and cal_fail is asserted at none. The two
passes of the search still lie up to 10 codes apart (seed 1: 17 and 27), the
comparator's and the replica's offsets of later work. The CMFB loops keep at
least 74.1 degrees of phase margin (cold_high). The node common mode comes
back to within 3.8 mV of vcm 10 us after every integrating node starts at
either rail, at codes 0, 20 and 63 (cm_recover), and the static common mode
lies within 4.5 mV of vcm at every code with vcm at 1.15, 1.2 and 1.25 V
(cm_static). The OTA bench, on the extracted OTA, gives Gm at code 63 from
45.9 uS (hot_low) to 72.3 uS, and a least Gm step between codes of 0.15%
(hot_low).

The error-and-noise model (litgm/model.py), fitted at each corner by the
model bench, agrees with a transistor AC of the filter within 1.78% (hot_low)
at codes 0, 20, 63 and its own code, against the specification's 2%. Its own
search puts the cut-off within 0.5% of zero at four corners but at -4.85% at
hot_low, where the comparator reads the hold voltage at the strobe and the
model takes its mean (doc/runs.md, Sec. 24). The search logic went through
the stock OpenROAD flow with no route violation, 19.98 ns of setup slack (set
by the reset input's 20 ns bound) and 0.120 ns of hold slack at the slow and
fast corners with a 5% derate.

Outside CI, on the circuit of commit 4cebd7b (doc/runs.md, Secs. 20 to 23):
all 13 crossings start from either rail and meet every locked row, with the
cut-off from -1.78 to +2.07% and THD at -41.09 dB at worst; the static node
common mode stays within 5.0 mV of vcm there. The 30-seed mismatch run at
typical gave figures at every seed, all within 4% after calibration (mean
-0.08%, sd 0.83%, 0.82% rms, worst -2.03%), with no cal_fail and the two
passes up to 10 codes apart. Over the same 30 seeds the static common mode
lies within 10 mV of vcm at code 20 in 26 of them (worst 16.2 mV), the
detector's branch matching. The chip starts and calibrates from supply ramps
of 2 and 100 us at the five corners, and with vcm at 1.15 and 1.25 V at
cold_high and at 1.25 V at hot_low; with vcm at 1.15 V at hot_low the search
runs to code 63 and asserts cal_fail (cut-off -15.3%), because the pair
leaves saturation at a lower code with its gates 50 mV lower. One chip run at
typical took 271 CPU-seconds there on the machine of that session (doc/runs.md,
Sec. 12 has the earlier 697 s). The model's yield over 200 draws (make yield)
on commit 4cebd7b puts 95.5% of parts within 4% and 72% within 2%, worst
+5.59% (doc/recorded.csv).

Missed, as signoff/pending lists them with their attempts: the replica's
junction row at cold_high (0.262 V against 0.25 V), the model's calibrated
cut-off at hot_low (-4.85%) and the planted fault that it guards, the
stretch rows (the cut-off within 2%, missed only at the crossing fs 85 C
1.98 V with +2.07%; THD below -50 dB, missed at every corner; Gm at code 63
10% over need, 45.9 uS against 48.4 uS at hot_low), the DAC step at the
calibrated code (up to 1.62% against 1.5%), the pair's saturation margin at
hot_low, the 0.20 V junction target of the five-corner plan, the static
common mode over 30 seeds (26 of 30 within 10 mV), vcm at 1.15 V at hot_low,
the model's agreement at code 63 of the crossing sf -40 C 1.62 V, and CI's
CPU time (203.9 CPU-minutes on this machine against 200).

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
