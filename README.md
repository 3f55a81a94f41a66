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
A pin, bw, halves the cut-off to 500 kHz: every OTA is drawn as two identical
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

Every figure below is from the clean-clone CI run of commit 905ffd8 on
2026-12-25 (.ci/run with an empty HOME, started at 20:25 and done in 14
minutes 59 seconds on this 8-core machine with nothing else running, 5802 s
user and 88 s system, 98.2 CPU-minutes in all; the spec group of
`signoff run signoff/filter.toml` took 732 s). It ended SIGNOFF PASS ota and
SIGNOFF PASS filter: every row of the specification and every project row
passed at the five locked corners and at the ten mismatch seeds. The faults
check caught all four planted faults (a DAC bit at half weight, a well tap
left out of the layout, pass B's decision left uninverted in the logic, half
of the switched capacitor drawn with three squares instead of four). The chip
bench simulates the whole circuit, logic included, with the OTA extracted
from its Magic layout and every other cell from its schematic; the layout
check (DRC, LVS, extraction) covers the OTA alone. doc/datasheet.md,
generated from this run by `make datasheet`, gives every row at every corner.

| Figure (chip bench) | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| process, temperature, supply, MIM | tt 27 C 1.8 V | ss -40 C 1.62 V high | ff 85 C 1.98 V low | fs 85 C 1.62 V high | sf -40 C 1.98 V high |
| calibrated code | 20 | 20 | 17 | 44 | 17 |
| cut-off error, calibrated (%) | -0.47 | -0.55 | +0.18 | -2.09 | +0.02 |
| cut-off error at code 20 (%) | -0.47 | -0.55 | +4.46 | -23.18 | +4.30 |
| gain at 100 kHz (dB) | -6.73 | -6.86 | -6.67 | -6.85 | -6.74 |
| pass-band ripple (dB) | 0.54 | 0.54 | 0.54 | 0.65 | 0.50 |
| attenuation, 3 to 30 MHz (dB) | 39.9 | 39.7 | 40.0 | 39.7 | 39.8 |
| notch (MHz) | 3.18 | 3.22 | 3.18 | 3.19 | 3.22 |
| THD, 300 mVpp (dB) | -52.2 | -50.8 | -53.3 | -51.7 | -50.3 |
| output noise (uV rms, clock stopped) | 134 | 113 | 153 | 143 | 115 |
| supply current (mA) | 1.01 | 0.94 | 1.00 | 1.45 | 0.98 |
| start-up (us) | 1.16 | 1.60 | 1.29 | 1.93 | 1.58 |
| search settled (us) | 36.9 | 36.9 | 36.9 | 36.9 | 36.9 |
| ladder junction, forward (V) | -0.020 | 0.087 | -0.126 | -0.173 | 0.158 |
| replica junction, forward (V) | 0.028 | 0.134 | -0.073 | -0.121 | 0.204 |

Over the ten fixed mismatch seeds of the fc_error_mismatch row at typical,
the calibrated cut-off error has a mean of -0.67%, a standard deviation of
1.65% and its worst at +3.06% (seed 7), and cal_fail is asserted at none.
The two passes of the search lie up to 13 codes apart, inside the threshold
of 25 codes that the comparator's and the replica's offsets set (doc/runs.md,
Secs. 29 and 35). The CMFB loops keep at least 64.0 degrees of phase margin
(cold_high). The node common mode comes back to within 4.6 mV of vcm 10 us
after every integrating node starts at either rail, at codes 0, 20 and 63
(cm_recover), and the static common mode lies within 5.8 mV of vcm at every
code with vcm at 1.15, 1.2 and 1.25 V (cm_static). The OTA bench, on the
extracted OTA, gives Gm at code 63 from 51.0 uS (hot_low, 16% over the need)
to 70.2 uS, and a least Gm step between codes of 0.58% (hot_low). The
error-and-noise model (litgm/model.py), fitted at each corner by the model
bench, agrees with a transistor AC of the filter within 0.21% at every code
compared, and its own search puts the cut-off at its replica's balance
between -2.16% (hot_low) and +0.65%. The search logic went through the stock
OpenROAD flow with no route violation, 19.98 ns of setup slack (set by the
reset input's 20 ns bound) and 0.146 ns of hold slack at the slow and fast
corners with a 5% derate.

Outside CI, on the circuit of commit 2a5f45b (doc/runs.md, Secs. 31 to 33):
all 13 crossings start from either rail and meet every locked row, with the
cut-off from -3.00 to +0.76% and THD at -49.50 dB at worst. The 30-seed
mismatch run at typical put every seed within 4% (mean -0.94%, sd 1.15%,
worst +3.06%) with no cal_fail, the two passes up to 13 codes apart (sd 5.32
codes). The model's calibrated cut-off lies within 1% of the chip bench's at
the five corners and 11 of the 13 crossings. Every locked row holds with
ibias from 9 to 11 uA and vcm from 1.15 to 1.25 V at the corners that bind
them. THD reaches -40 dB at 741 mVpp at typical and about 632 mVpp at
cold_high, a dynamic range of 58.9 dB over the noise of .noise and a figure
of merit P / (N fc DR) of 0.79 fJ at typical. The model's yield over 200
draws with one DAC a chip (make yield) puts 100% of parts within 4% and 88.5%
within 2%, worst -4.00%. One chip run at typical takes about 260 CPU-seconds.

Missed, as signoff/pending lists them with their attempts: the 0.20 V
junction target of the five-corner plan (the replica reaches 0.204 V at
cold_high), the cut-off within 2% of the stretch row at hot_low (-2.09%) and
at three slow-hot crossings (down to -3.00%), the static common mode over 30
seeds (23 of 30 within 10 mV at code 20, worst 13.9 mV, doc/runs.md,
Sec. 35), and the model's calibrated cut-off at the two ff 85 C
crossings (-1.35% and +1.98% from the chip's).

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
