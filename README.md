# litgm

litgm is a self-calibrating 1 MHz fully differential elliptic Gm-C low-pass
filter for SKY130 radio receivers. Seven gate-and-bulk-driven PMOS OTAs and MIM
capacitors simulate a doubly terminated third-order LC ladder (0.5 dB ripple,
1 MHz pass-band edge, 40 dB from 2.71 MHz). After reset an eighth OTA, the
replica, is balanced against a switched-capacitor resistor clocked at 4 MHz.
A two-pass successive-approximation search then sets one 6-bit code that
scales the bias current of all eight OTAs, so the cut-off follows a capacitor
ratio and the clock. It runs from 1.62 to 1.98 V and -40 to 85 C.

## 1. Block diagram

```
 inp,inn ──► [ filter_core: 7 x ota, MIM, well diodes ] ──► outp,outn
                        ▲ pbias, nbias
 ibias ───► [ bias_dac ] ◄── code[5:0] ── [ sar (SystemVerilog) ] ◄── rst_n
                        │                     ▲ cmp   │ chop, strobe_en
 refp,refn (sense) ─► [ chopper ] ─► [ replica ota ] ─► [ C_h ] ─► [ strongarm ]
 frefp,frefn (force) ► [ chopper ] ─► [ sc_resistor ] ──┘              ▲
 clk 4 MHz ──► [ clock_phases: phi1, phi2, strobe at the end of phi2 ] ┘
```

Each OTA shifts its inputs down with nfet_01v8 source followers onto a
pfet_01v8_lvt pair whose devices sit in their own n-wells, tied crossed to the
opposite inputs. A PMOS tail, plain NMOS output mirrors and triode-device CMFB
complete it. The leaf cells are xschem schematics in xschem/, and the levels
above them (filter_core, filter, calibrator, chip) are hand-written SPICE in
spice/. The search logic is rtl/sar.sv, cosimulated in ngspice through d_cosim
on Icarus.

## 2. Results

The table gives the figures of `signoff run signoff/filter.toml` on the
schematic (build/signoff/filter/spec/values.csv and the chip bench's logs),
at the three corners of the locked limits, with the circuit of this commit.
The chip bench (benches/chip.py) runs a transient through calibration and a
100 kHz 300 mVpp tone, then holds the calibrated code for AC and noise. The
noise is from .noise with the clock stopped, which is an estimate for a
clocked circuit.

| Figure | Limit | typical (tt, 1.8 V, 27 C) | slow_cold (ss, 1.62 V, -40 C) | fast_hot (ff, 1.98 V, 85 C) |
|---|---|---|---|---|
| code (code_a, code_b) | | 19 (19, 19) | 20 (20, 20) | 19 (19, 19) |
| fc_error_pct | ±4 | -0.61 | +0.91 | -0.44 |
| fc_uncal_error_pct (code 20) | reported | +0.99 | +0.91 | +0.76 |
| ripple_db | ≤ 1.0 | 0.61 | 0.43 | 0.63 |
| atten_db | ≥ 30 | 39.7 | 39.6 | 39.8 |
| gain_db at 100 kHz | -7.02 to -5.02 | -6.69 | -6.79 | -6.66 |
| thd_db | ≤ -40 | -47.1 | -44.4 | -46.6 |
| junction_fwd_v | ≤ 0.25 | 0.077 | 0.168 | -0.009 |
| noise_uvrms | ≤ 400 | 151 | 130 | 168 |
| settle_us | ≤ 40 | 36.9 | 36.9 | 36.9 |
| startup_us | ≤ 10 | 0 | 0 | 0.002 |
| idd_ma | ≤ 1.5 at typical | 0.99 | 0.94 | 1.02 |
| cmfb pm_deg, least of 12 loops | ≥ 55 | 88.3 | 89.3 | 88.2 |

In the same run the fixed-seed mismatch run of 10 samples at typical gave
fc_error_pct from -3.60 to +1.99, and sar_tb and sar_reset printed
failures = 0 and unknown_outputs = 0. The THD stretch row (-50 dB) is missed at
every corner. The model, the layout and the logic's flow are not built, and
their rows, like everything else not met or not built yet, stand in
signoff/pending. One chip run took 3 min 29 s of CPU at typical (user time of
`time make sim`), against a budget of 6 CPU-minutes.

## 3. Using it

Two commands cover normal work.

| Command | What it does |
|---|---|
| `make sim CORNER=tt TEMP=27 VDD=1.8` | chip bench outside sign-off at any kit corner and temperature; prints its figures |
| `make test` | pytest, the logic's benches and `signoff run signoff/filter.toml`, whole |

Other targets are `make cmfb`, `make r1` (force pins at 10 ohm and at 1 kohm),
`make steps` (hold-voltage settling and clock duty) and `make pending`.

## 4. Required tools

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys,
Python 3 with NumPy and pytest, the sky130A kit under $PDK_ROOT, and the
`signoff` command. signoff is the project's sign-off: only its last line,
SIGNOFF PASS, is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

## 5. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
| doc/notes/ | design failures met on the way, with cause and fix |
| signoff/pending | rows not met and parts not built yet |
