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
The code is set once, at the release of rst_n, and held until the next reset.
Gm, and with it the cut-off, then moves with temperature, so the cut-off
figures hold at the temperature of the last calibration. rst_n must be pulsed
again after the die temperature has changed, and the filter's output is not
valid during the 36 us search. The figures hold with the chip bench's load on
each of outp and outn, one OTA input and 0.5 pF; capacitance added there is
not calibrated out, because the replica does not carry the load, and it lowers
the cut-off.
A pin, bw, halves the cut-off to 500 kHz. It is taken at the release of
rst_n, so a change takes a new reset. Every OTA is drawn as two identical
halves, and with bw high one half of each, with half of the switched and hold
capacitors, is switched off, so Gm halves at the same current density and the
same code calibrates both modes.

## 1. Block diagram

```
 inp,inn ──► [ filter_core: 8 x ota (2 halves), 7 x gneg, MIM, well diodes ] ──► outp,outn
                        ▲ pbias, nbias         ▲ full = not bw_q, to the ladder and the replica
 ibias ───► [ bias_dac ] ◄── code[5:0] ── [ sar (SystemVerilog) ] ◄── rst_n, bw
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
conductance, which holds the pass-band gain. Each OTA is two identical
halves (the cell ota_half), each with its own switch: with its enable low a
half's tail, loads, followers and common-mode loop are off, and the two
halves share the loop's error node so that its phase margin holds in either
mode. In the 500 kHz mode half of the gneg cells on V1 and V3 go off with the
OTAs' output conductance, and one more cell on VL comes on, because the OTAs'
excess phase is half as large against the lower cut-off. The OTA's half is
drawn in Magic by layout/ota_half.tcl (doc/layout.md), and every bench
simulates its extraction. The other leaf cells are xschem schematics in
xschem/, and the levels above them (ota, filter_core, filter, calibrator,
chip) are hand-written SPICE in spice/. The search logic is rtl/sar.sv, cosimulated in ngspice through d_cosim
on Icarus.

## 2. Results

Every figure below is from the clean-clone CI run of commit 57d37b9 on
2026-12-26 (.ci/run with an empty HOME, started at 13:21, with other runs of
this project beside it for its first 40 minutes; 4536 s wall, 26811 s user
and 271 s system, 451 CPU-minutes). It ended SIGNOFF PASS ota and SIGNOFF
PASS filter, and exited 0: all 46 spec items of the filter passed, the rows
of both modes at the five corners and the ten mismatch seeds among them, and
the faults check caught all five planted faults (a DAC bit at half weight, a
well tap left out of the layout, pass B's decision left uninverted, half of
the switched capacitor with three squares, and one OTA half left on in the
500 kHz mode). The chip benches simulate the whole circuit, logic included,
with the OTA's half extracted from its Magic layout and every other cell from
its schematic; the layout check (DRC, LVS, extraction) covers the half alone.
doc/datasheet.md is made from this run by scripts/datasheet.py. A second
clean-clone CI, of commit 5b4f817 (the same circuit and benches) run alone,
took 4165 s wall and 427 CPU-minutes and exited 0 with the same verdicts.

In the 1 MHz mode (bw low):

| Figure (chip bench) | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| process, temperature, supply, MIM | tt 27 C 1.8 V | ss -40 C 1.62 V high | ff 85 C 1.98 V low | fs 85 C 1.62 V high | sf -40 C 1.98 V high |
| calibrated code | 20 | 20 | 16 | 44 | 17 |
| cut-off error, calibrated (%) | -0.00 | -0.05 | -0.87 | -1.57 | +0.57 |
| cut-off error at code 20 (%) | -0.00 | -0.05 | +4.90 | -22.78 | +4.87 |
| gain at 100 kHz (dB) | -6.73 | -6.86 | -6.67 | -6.85 | -6.74 |
| pass-band ripple (dB) | 0.50 | 0.50 | 0.66 | 0.61 | 0.46 |
| attenuation, 3 to 30 MHz (dB) | 40.0 | 39.8 | 40.1 | 39.8 | 39.9 |
| notch (MHz) | 3.21 | 3.24 | 3.16 | 3.21 | 3.24 |
| THD, 300 mVpp (dB) | -52.3 | -50.9 | -53.4 | -51.8 | -50.3 |
| output noise (uV rms, clock stopped) | 134 | 113 | 153 | 143 | 115 |
| supply current (mA) | 1.02 | 0.93 | 0.99 | 1.46 | 0.98 |
| start-up (us) | 1.40 | 1.58 | 1.42 | 2.06 | 1.41 |
| search settled (us) | 36.9 | 36.9 | 36.9 | 36.9 | 36.9 |
| ladder junction, forward (V) | -0.020 | 0.087 | -0.127 | -0.173 | 0.158 |
| replica junction, forward (V) | 0.028 | 0.136 | -0.073 | -0.123 | 0.204 |

Over the ten fixed mismatch seeds of the fc_error_mismatch row at typical,
the calibrated cut-off error has a mean of -0.47%, a standard deviation of
0.91% and its worst at -2.30%, and cal_fail is asserted at none; the two passes
lie up to 10 codes apart.

In the 500 kHz mode (bw high, every frequency of the bench halved: a 50 kHz
tone, ripple to 500 kHz, attenuation from 1.5 MHz, noise to 500 kHz):

| Figure (chip_bw bench) | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| process, temperature, supply, MIM | tt 27 C 1.8 V | ss -40 C 1.62 V high | ff 85 C 1.98 V low | fs 85 C 1.62 V high | sf -40 C 1.98 V high |
| calibrated code | 20 | 20 | 17 | 43 | 17 |
| cut-off error, calibrated (%) | +0.52 | +0.57 | +0.62 | -0.93 | +1.99 |
| cut-off error at code 20 (%) | +0.52 | +0.57 | +5.01 | -22.24 | +6.42 |
| gain at 50 kHz (dB) | -6.58 | -6.71 | -6.50 | -6.68 | -6.58 |
| pass-band ripple (dB) | 0.50 | 0.46 | 0.56 | 0.58 | 0.46 |
| attenuation, 1.5 to 30 MHz (dB) | 40.4 | 40.2 | 40.7 | 40.2 | 40.3 |
| notch (MHz) | 1.61 | 1.62 | 1.60 | 1.60 | 1.62 |
| THD, 300 mVpp (dB) | -50.0 | -48.9 | -51.0 | -49.9 | -48.2 |
| output noise (uV rms, clock stopped) | 149 | 127 | 167 | 161 | 129 |
| supply current (mA) | 0.56 | 0.51 | 0.54 | 0.77 | 0.54 |
| start-up (us) | 1.39 | 1.58 | 1.42 | 2.04 | 1.41 |
| search settled (us) | 36.9 | 36.9 | 36.9 | 36.9 | 36.9 |
| ladder junction, forward (V) | -0.020 | 0.087 | -0.126 | -0.174 | 0.158 |
| replica junction, forward (V) | 0.028 | 0.135 | -0.073 | -0.124 | 0.203 |

The OTA bench puts Gm in the 500 kHz mode at 0.500 of Gm in the 1 MHz mode at
codes 0, 20 and 63 at the five corners. The model bench agrees with a
transistor AC of the filter within 0.21% in both modes, and the model's own
search lands within 0.73% of the chip bench's cut-off at the five corners at
1 MHz and at three corners at 500 kHz (1.29% apart at typical and 1.31% at
fast_hot, one code apart where the model's balance point lies within 0.2 of a
code under the chip's code). Outside CI, `make crossings BW=1` on commit
57d37b9 calibrated at all 13 crossings and met every row of the 500 kHz mode
there: cut-off -2.17% (ff 85 C 1.62 V, low MIM) to +1.56%, THD -47.5 dB at
worst, the replica's junction within 0.203 V and the static common mode within
6.33 mV (doc/runs.md, Sec. 38.4). The 30-seed mismatch run of that mode stopped
at each of the four seeds tried at the chip bench's check that runs 1 and 2 drew the same
mismatch, for a cause not yet found (Sec. 38.5, doc/notes/bw_offset_check.md).
The 1 MHz crossings, the 30-seed run, the ranges, the linearity and the yield
of doc/runs.md, Sec. 33 are from the whole OTA of commit 2a5f45b and were not
rerun on the halves.

Missed, as signoff/pending lists them with their attempts: the 0.20 V
junction target of the five-corner plan (the replica reaches 0.204 V at
cold_high), the cut-off within 2% at the 1 MHz crossings of the whole OTA and
at one 500 kHz crossing, the static common mode over 30 seeds (last run on
the whole OTA), the model's calibrated cut-off at typical and fast_hot in the
500 kHz mode and at two crossings of the whole OTA, the 500 kHz mode's 30-seed
run, and CI's CPU time (427 CPU-minutes alone, against 200).

## 3. Using it

The five commands below are the usual way in. Each runs from a clean clone
after the set-up that .ci/run does (make all: netlists, the logic's
cosimulation build, the layout and its extraction).

| Command | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40` | chip bench outside sign-off at any kit corner (VDD=1.62 and RESCAP=high set the supply and the MIM corner, BW=1 the 500 kHz mode); uses the extracted OTA once `make pex` has run |
| `make layout && make pex` | draws the OTA's half in Magic (build/layout) and extracts it, capacitance only, without Magic's linear n-well term (build/pex) |
| `make model CORNER=ss` | fits the error-and-noise model at one corner and prints its parameters, their residuals, the calibration's trials, THD against tone amplitude and the model's figures beside a transistor AC of the filter |
| `make yield DRAWS=200` | draws each OTA's local Gm error, the bias DAC's error once a chip, capacitor and offset errors with the spreads of 30-sample transistor mismatch runs of the two OTA benches, calibrates each draw through the model at typical, and prints the share within 4% and 2% |
| `make datasheet` | writes doc/datasheet.md and its plots in doc/datasheet/ from the last `signoff run signoff/filter.toml` in build/signoff and the recorded runs in doc/recorded.csv |

Other targets:

| Command | What it does |
|---|---|
| `make test` | pytest, the logic's benches, and `signoff run` on signoff/ota.toml and signoff/filter.toml, whole |
| `make sar-flow` | the search logic through the stock OpenROAD flow (flow/, output in build/flow) at the slow and fast Liberty corners with a 5% derate |
| `make margin` | the pair's saturation margin against code at the five locked corners (schematic, device probes) |
| `make crossings` | the chip bench, cm_recover and cm_static once at each of 13 crossing corners, one run at a time, and one table (BW=1: the 500 kHz mode) |
| `make mismatch SAMPLES=30` | the chip bench over fixed mismatch seeds at typical, each seed's codes and cal_fail, and the spread of the calibrated and uncalibrated cut-off and of the two passes (BW=1: the chip_bw bench) |
| `make -j3 r1` | the chip bench at typical with the force pins driven through 10, 100 and 300 ohm |
| `make offsets SAMPLES=30` | the comparator's and the replica's input-referred offsets apart, over fixed mismatch seeds at typical, and the cal_fail threshold they give |

`make cmfb`, `make steps` (hold-voltage settling and clock duty, BW=1 for the
500 kHz mode) and `make pending` complete the list. `benches/chip.py` also
takes `--bw`, `--tone-mvpp`, `--ibias-ua`, `--vcm` and `--ramp-us` for runs
beyond the corners, and `make model` and `make yield` take BW=1 or print both
modes.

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
