# Recorded runs

These runs stand outside CI. Each was run once on the schematic with the
circuit of this commit unless said otherwise, and its printed figures are
copied here as they came.

## 1. Force pins through 10, 100 and 300 ohm (make r1)

The chip bench at tt, 27 C, 1.8 V with frefp, frefn driven through 10, 100
and 300 ohm a side: make -j3 r1 on commit 7f86efe (extracted OTA), run on
2026-12-25 from 04:39.

| Force resistance | code | fc_error_pct |
|---|---|---|
| 10 ohm | 20 | +0.20 |
| 100 ohm | 20 | +0.20 |
| 300 ohm | 20 | +0.20 |

The code holds up to 300 ohm, which the datasheet gives as the largest source
resistance of the force pins. The first circuit was run at 10 ohm and 1 kohm
instead and gave codes 19 and 18 (-0.61% and -2.25%): with 1 kohm a side, C_sc
charges through about 1.7 kohm a side including the chopper and the switch,
a differential time constant near 32 ns, so phi1 (about 116 ns) holds only
3.6 time constants. 1 kohm was not rerun on this circuit.

## 2. Hold-voltage settling and clock duty (make steps)

benches/calibrator_steps.py holds the calibrator at each trial code for 48
clock cycles after 8 cycles at code 32, with a 50% clock and with phi2 taking
60% of the period.

| Figure | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V |
|---|---|---|
| LSB of V_o near balance, 50% clock (mV) | 3.33 | 4.04 |
| residual at the 8th strobe (LSB), 50% / 60% | 0.91 / 0.89 | 0.86 / 0.84 |
| residual at the 12th strobe (LSB), 50% / 60% | 0.19 / 0.19 | 0.18 / 0.18 |
| settled V_o shift, 60% against 50% (LSB) | 0.12 | 0.34 |

The ss run used the comparator before its latch loads were raised, which does
not enter these figures (V_o is read on the hold capacitor).

## 3. Common mode from the rail (cm_recover)

benches/cm_recover.sp through `signoff sim`, every integrating node started at
vdd: worst_cm_mv = 3.3 (typical), 1.4 (slow_cold), 6.3 (fast_hot).

## 4. OTA headroom, gain and common mode (five corners)

The first circuit's OTA left saturation at hot_low (fs, 85 C, 1.62 V, high
MIM), where its Gm fell from 26.1 uS at code 20 to 14.9 uS at code 63. The
attempts below changed only the devices under the pair. Each was run through
benches/ota.sp and benches/ota_margin.sp on a copy of the OTA netlist with the
sizes given, at fs 85 C 1.62 V high MIM unless said otherwise, and its common
mode through a lone OTA whose outputs close its own CMFB loop (tt 27 C 1.8 V,
fs 85 C 1.62 V, sf -40 C 1.98 V). The margin is the least Vsd - Vdsat of the
two pair devices over the differential inputs named, at code 20 and code 63.

| Attempt | Mirror (MD, MO) | Triodes | Loads, tail | Gm code 20 / 63 (uS) | least step (%) | margin 20 / 63 (mV) | DC gain (dB) | output CM tt / fs / sf (mV) |
|---|---|---|---|---|---|---|---|---|
| first circuit | nfet_01v8 16/1 | 1/1 | 32/1, 64/1 | 26.1 / 14.9 | -1.77 | -159 / -382 (250 mV) | 30.1 | -3 / -7 / -2 |
| A1 | nfet_01v8_lvt 16/1 | 1/1 | 32/1, 64/1 | 33.0 / 24.2 | -1.88 | -61 / -292 (250 mV) | 30.2 | not run |
| A2 | nfet_01v8_lvt 32/1 | 2/1 | 32/1, 64/1 | 35.7 / 51.4 | 0.41 | 72 / -77 (250 mV) | 28.3 | not run |
| A3 | nfet_01v8_lvt 48/1 | 3/1 | 34/1, 64/1 | 36.6 / 55.0 | 0.62 | 121 / 2 (250 mV) | 26.9 | -34 / -23 / -61 |
| A4 | nfet_01v8_lvt 48/1 | 3/2 | 34/1, 64/1 | 35.6 / 50.7 | 0.33 | 78 / -88 (250 mV) | 28.3 | 0 / 6 / -18 |
| A5 | nfet_01v8_lvt 48/1 | 3/2 | 68/2, 128/2 | 34.6 / 50.0 | 0.41 | 143 / -8 (125 mV) | 30.3 | -9 / 2 / -32 (ladder) |
| A6, kept | nfet_01v8_lvt 48/1 | 3/2.5 | 68/2, 128/2 | 34.2 / 46.9 | 0.13 | 124 / -49 (125 mV) | 31.1 | 2 / 11 / -20 (ladder) |

The lvt mirror and wider, shorter triodes give back the drain headroom, and Gm
rises at every code at every locked corner from A2 on. They also cost output
resistance and common mode. The lvt mirror's diode sits near 0.45 V while its
output sits at vcm, and with little degeneration that Vds difference sets the
output current several percent high, which the triode CMFB (about 8 mV of
common mode per 1% of current) turns into a large common-mode error. A4 holds
it with more triode length and a wider load. A5 puts the tail, the loads and
the DAC's pbias diodes all at L = 2, so that they still track, which raises the
DC gain by 2 dB and quarters the tail's mismatch area term. A6 adds triode
length for another 0.8 dB, because the ladder's gain at 100 kHz sits within
0.2 dB of the specification's -7.02 dB at A5.

A6 misses two of the OTA targets of the five-corner plan at hot_low. Gm at code
63 is 46.9 uS, about 4% above the 44.9 uS that calibration needs there with
high MIM, against 10% asked, and the pair keeps 50 mV of margin only up to code
37 (make margin), below the code that hot_low calibrates to. Both are listed
in signoff/pending. The margin deck was changed from 250 mV to 125 mV of input
between A4 and A5, because each of the two replica OTAs now sees 125 mV.

The table below is make margin on the OTA schematic at commit 60d1c92 (the
kept A6 sizes), run at 00:13 on 2026-12-25. The forward bias is the pair's
source (the tail) less the lower of its two wells over the inputs of the
margin deck, at the codes named and the largest over all codes.

| Corner (A6, make margin) | margin code 20 / 45 / 63 (mV) | 50 mV up to code | forward bias code 18 / 32 / largest (mV) |
|---|---|---|---|
| typical | 359.9 / 272.8 / 215.6 | 63 | 60.0 / 84.5 / 128.7 |
| slow_cold | 464.8 / 397.2 / 354.3 | 63 | 152.4 / 171.8 / 206.4 |
| fast_hot | 259.8 / 156.6 / 88.5 | 63 | -30.0 / -1.5 / 51.0 |
| hot_low | 123.7 / 18.6 / -49.2 | 37 | -109.0 / -79.3 / -21.9 |
| cold_high | 591.8 / 525.6 / 483.5 | 63 | 228.4 / 248.1 / 283.7 |

## 5. Gm mismatch by device group (lone OTA, typical)

The kit's mismatch term of each device scales with 1/sqrt(l w mult), and its
subcircuits use mult for nothing else, so a device's draw was switched off by
giving it mult = 1e12. Each group below was run with mismatch on that group
alone, over 16 fixed seeds (12 for the intermediate design A4) of
benches/ota.sp at tt, 27 C, 1.8 V, code 20, and the table gives the standard
deviation of Gm. The bias DAC's own devices were switched off except in its
row, because one DAC feeds every OTA of the chip, so its part is common to
the replica and the ladder and the search removes it.

| Group | A4 (12 seeds) | A6, kept (16 seeds) |
|---|---|---|
| all of the OTA | 0.53% | 0.39% |
| tail (MT) | 0.51% | 0.25% |
| mirror (MD, MO) | 0.40% | 0.24% |
| CMFB triodes (MR, MC) | 0.10% | 0.14% |
| followers (MF) | 0.01% | 0.01% |
| follower sinks (MS) | 0.01% | 0.01% |
| pair (MP) | 0.01% | 0.01% |
| loads (ML) | 0.00% | 0.00% |
| bias DAC alone | not run | 1.61% |

The first circuit's OTA had 0.83% with its bias held by ideal sources
(design review, Sec. 2). The tail's small overdrive, chosen for headroom, makes
it the largest group, and drawing it at 128/2 instead of 64/1 halved its part.
The loads show no Gm spread here because the outputs are held at vcm, and
their mismatch appears as output offset and common mode instead. The MIM
capacitors were not run as a group: with the kit's 0.47% um coefficient the
smallest ladder capacitor (24.8 um a side) spreads by 0.02%, and each half of
C_sc by 0.02% a square.

## 6. Calibrated cut-off over temperature (L2)

Each attempt below was a chip bench run (benches/chip.py, make sim) at the
corners named, with the circuit as it stood then.

| Attempt | OTA view | typical | hot_low | cold_high |
|---|---|---|---|---|
| 1: replica of two OTAs at 125 mV each, C_sc 10.0 pF | schematic | code 21, +0.70% | code 45, +3.39% | not run |
| 2: attempt 1 with gneg on V1 and V3 | schematic | code 21, +1.63% | code 45, +4.39% | run failed (a repeated time stamp in the wave file) |
| 3: attempt 2 on the extracted OTA | extracted | code 21, +0.67% | code 49, +4.45% | stopped: V1 common mode -22.6 mV at reset release |
| 4: attempt 3 with loads of 68.6 um and C_sc 1.5% smaller (CI run of commit d7e4e8d) | extracted | code 20, +0.20% | code 45, +3.15% | code 18, -1.78% |

Attempt 1 removed the replica's large-signal term as a source of drift. At
250 mV one OTA's large-signal Gm is 0.918 of its small-signal Gm at slow_cold
and 0.957 at fast_hot (OTA bench), a 4% spread that moved the calibrated
cut-off by as much. At 125 mV the term is a quarter of that. The drift that
remains is in the ladder. Its cut-off per unit Gm/C, taken from an AC run of
the filter at a held code and the OTA bench's Gm at that code, is 4.9% higher
at fs 85 C 1.62 V and 4.1% lower at sf -40 C 1.98 V than at tt 27 C. About
half of that is the node common mode, which moves by +0.21 mV/C with
temperature (a lone OTA sits -14.9 mV from vcm at -40 C and +11.8 mV at 85 C).
Moving a lone OTA's outputs 24 mV off vcm changes its Gm by 3.0%, and its
inputs by 0.4%, through the CMFB triodes that then set the mirror's signal
gain. The replica's own outputs sit 10 to 12 mV above the ladder's nodes at
both typical and hot_low, so most of that part is tracked. The rest, about
+2.4% from 27 to 85 C, is the ladder's own loss and excess phase against
temperature, which the replica, balancing at DC, cannot see. gneg did not
change it (+2.69% without, +2.76% with).

After attempt 3 the loads were trimmed from 68 to 68.6 um, which raises the
node common mode by about 9 mV at every corner, and C_sc was cut by 1.5% to
centre the cut-off between the two ends (attempt 4). The clean-clone CI run
of commit d7e4e8d (README, Sec. 2) then gave -1.78% to +3.15% over the five
corners: the 4% row holds, and the stretch row of 2% is missed at hot_low
alone. Sec. 9 gives the crossings that were run.

## 7. DAC step at each corner's calibrated code

benches/ota.sp with a loop added that prints the relative Gm step between each
pair of neighbouring codes (a copy made in build/, not committed), run once at
each locked corner through scripts/run_deck.sh on the OTA's schematic. The
calibrated codes are those of the clean-clone CI run of commit d7e4e8d
(README, Sec. 2). The step is Gm(code + 1) / Gm(code) - 1.

| Corner | calibrated code | Gm at code 0 / 20 / 63 (uS) | step at that code (%) | least step, 0 to 63 (%) |
|---|---|---|---|---|
| typical | 20 | 25.6 / 39.5 / 61.2 | 1.52 | 0.71 |
| slow_cold | 20 | 28.9 / 44.5 / 68.6 | 1.50 | 0.71 |
| fast_hot | 17 | 23.7 / 36.3 / 55.1 | 1.62 | 0.61 |
| hot_low | 45 | 22.5 / 34.2 / 46.9 | 0.61 | 0.13 |
| cold_high | 18 | 30.3 / 46.2 / 71.3 | 1.57 | 0.72 |

The step falls from 2.0% at code 10 to 0.6 to 0.7% at code 62 at every corner
but hot_low (0.13% there, where the pair nears the edge of saturation), close
to 0.6 / (19 + code): Gm follows about the 0.6th power of the
tail current, and the DAC adds one unit to a base of 19. At typical,
fast_hot and cold_high, which calibrate at codes 17 to 20, the step exceeds the
1.5% asked (1.52, 1.62 and 1.57%), and slow_cold sits at 1.50%.

Attempt 1 (not kept) raised the base to 30 units and the reference mirror from
43 to 49 half units, which holds the top current within 0.5%. The same deck,
run on a copy of the DAC netlist outside the repository at the five corners,
gave:

| Corner | Gm at code 0 / 20 / 63 (uS) | step at code 0 / 10 / 20 / 62 (%) | Gm ratio, 63 to 0 |
|---|---|---|---|
| typical | 31.2 / 42.4 / 61.1 | 1.99 / 1.49 / 1.19 / 0.63 | 1.96 |
| slow_cold | 35.2 / 47.7 / 68.4 | 1.98 / 1.47 / 1.17 / 0.62 | 1.94 |
| fast_hot | 28.8 / 38.9 / 55.0 | 1.96 / 1.46 / 1.17 / 0.54 | 1.91 |
| hot_low | 27.3 / 36.5 / 46.9 | 1.94 / 1.41 / 1.08 / 0.12 | 1.72 |
| cold_high | 36.7 / 49.5 / 71.1 | 1.95 / 1.45 / 1.16 / 0.63 | 1.94 |

The step holds 1.5% from code 10 up, and the five locked corners would
calibrate between about code 11 (fast_hot) and code 43 (hot_low). The range
does not hold: the crossing ff, -40 C, 1.98 V with low MIM calibrates at
code 8 on the kept DAC (Sec. 9), where Gm is about 1.23 times its code-0 value
by the 0.6th-power law (ff -40 C was not run through this deck), and with the
base at 30 code 0 already gives 1.21 to 1.22 times the kept code-0 Gm at the
five locked corners,
so that crossing would fall near code 1, with no room left for mismatch and a
step of about 1.95% there.

The bound behind it: on the kept DAC (base 19, top 82 units) the current
needed runs from 27 units (that crossing, code 8) to 64 units (hot_low, code
45), and the top cannot come down, because Gm at code 63 is already short of
its 10% margin at hot_low. With Gm near the 0.6th power of the current, the
step at the lowest needed code is about 0.6 times the unit over that current,
or 0.6 x 82 / 27 / (b + 63) for a base b, with the top held. Holding 27 units
with 10% to spare above code 0 needs (b + 63) / b of at least 82 / 24.5, so b
of at most 26, and the step there is then at least 2.0%. Over the five locked
corners alone (lowest code 17, 36 units) a base near 40 would give about 1.3%
at the low end, but the crossings cannot all hold 1.5% with six binary bits
about a fixed base and this top; a seventh bit would. The row stays in signoff/pending.

Attempts 2 and 3 (not kept) tried the bound with the same deck on copies of
the DAC netlist made outside the repository, circuit of commit b7d85ae (the
circuit of d7e4e8d), OTA schematic: attempt 2 with a base of 26 units and the
reference mirror at 47 half units, run in the session of 2026-12-24 before
21:00, and attempt 3 with a base of 23 units and the reference at 45 half
units, run at 23:07 on 2026-12-24. Both hold the top current within 0.5% of
the kept DAC's. The crossing's column is ff, -40 C, 1.98 V (the MIM corner
does not enter this deck).

| Attempt | corner | Gm at code 0 / 20 / 63 (uS) | step at code 0 / 10 / 20 (%) |
|---|---|---|---|
| 2: base 26 | typical | 29.4 / 41.3 / 61.0 | 2.23 to 2.30 at code 0 over the six corners; 1.29 at code 20 |
| 2: base 26 | slow_cold | 33.1 / 46.5 / 68.3 | |
| 2: base 26 | fast_hot | 27.1 / 37.9 / 54.9 | |
| 2: base 26 | hot_low | 25.7 / 35.7 / 46.9 | |
| 2: base 26 | cold_high | 34.6 / 48.3 / 71.0 | |
| 2: base 26 | ff -40 C 1.98 V | 34.4 / 48.1 / 71.6 | |
| 3: base 23 | typical | 28.0 / 40.7 / 61.3 | 2.61 / 1.80 / 1.38 |
| 3: base 23 | slow_cold | 31.6 / 45.8 / 68.7 | 2.61 / 1.79 / 1.36 |
| 3: base 23 | fast_hot | 25.9 / 37.4 / 55.2 | 2.56 / 1.78 / 1.36 |
| 3: base 23 | hot_low | 24.5 / 35.2 / 46.9 | 2.55 / 1.73 / 1.28 |
| 3: base 23 | cold_high | 33.0 / 47.7 / 71.4 | 2.57 / 1.76 / 1.35 |
| 3: base 23 | ff -40 C 1.98 V | 32.8 / 47.4 / 72.0 | 2.52 / 1.76 / 1.37 |

The codes each corner would calibrate at are estimated, not run: each is the
code whose Gm on the copy equals the kept DAC's Gm at the code that corner
calibrated at (CI run of commit d7e4e8d, and Sec. 9 for the crossing), read
by the 0.6th-power law between the printed codes. The kept DAC gives 30.2 uS
at code 0 at ff -40 C 1.98 V (same deck, same run), so about 37.2 uS at its
code 8.

| Attempt | typical | fast_hot | ff -40 C 1.98 V, low MIM | spare below that crossing's Gm |
|---|---|---|---|---|
| 2: base 26 | about code 17, 1.38% | code 13 to 14, about 1.50% | about code 3.5, about 2.0% | about 8%, short of 10% |
| 3: base 23 | about code 18, 1.43% | about code 15, about 1.60% | about code 5, about 2.1% | about 13% |

Neither holds the row: the smaller base keeps the range but raises the step
at the low codes, and the larger base lowers the step but leaves the crossing
too near code 0, as the bound above says. With the three attempts recorded,
dac_lsb stays in signoff/pending as unmet with the kept DAC's figures.

## 8. Replica junction at cold_high

make sim at sf, -40 C, 1.98 V, high MIM (the cold_high corner) on the
extracted OTA, circuit of commit d7e4e8d, read from the run's wave file: the
replica's tail less the lower of its two wells, for each of its two OTAs.

| Span | largest (V) | median (V) |
|---|---|---|
| 12 to 20 us (reset release, first trials from code 32) | 0.262 | 0.242 |
| 20 to 37 us (rest of the two-pass search) | 0.262 | 0.235 |
| 37 to 56 us (last code changes, then code 18) | 0.255 | 0.233 |
| 56 to 76 us (code 18 held) | 0.233 | 0.233 |

The figure the row reads, 0.262 V, is the static bias at the search's high
trial codes plus a rise of both tails by about 7 mV that lasts some
250 ns after each code change. The ladder's devices reach 0.235 V at the same
corner over the tone (junction_fwd_v). At the other four corners the replica
figure is 0.004 V (hot_low) to 0.190 V (slow_cold), from the same CI run.

## 9. Crossings (make crossings)

make crossings on commit 60d1c92, one run at a time, started at 00:04 on
2026-12-25 and finished at 00:54, each run taking 181 to 255 s with nothing
else of size running. That commit simulated the extracted OTA with its
parallel fingers merged (Sec. 12, attempt 4), which was reverted afterwards
for its mismatch draws. Without mismatch the merged and the landed netlists
gave the same figures to the digits printed at typical (Sec. 12) and at the
four crossings that were also run on the landed netlist (last paragraph), so
the table stands for the landed circuit. All 13 crossings ran; 11 printed
every figure and two stopped at the start-up check. The last column counts strobes whose decision disagreed
with the sign of a hold voltage larger than 1 mV.

| Crossing | code | fc_error (%) | at code 20 (%) | ripple (dB) | atten (dB) | gain (dB) | THD (dB) | junction / replica (V) | noise (uV) | idd (mA) | wrong decisions |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 85 C 1.62 V, high MIM | stopped at the start-up check: VL common mode 21.4 mV from vcm at reset release | | | | | | | | | | |
| ff -40 C 1.98 V, low MIM | 8 | -2.57 | +27.79 | 0.83 | 40.0 | -6.63 | -41.95 | 0.047 / 0.100 | 114 | 0.67 | 0 |
| ff 85 C 1.62 V, low MIM | 20 | -0.94 | -0.94 | 0.67 | 40.0 | -6.59 | -46.56 | -0.015 / 0.019 | 134 | 0.94 | 0 |
| fs -40 C 1.62 V, typical MIM | 17 | -0.73 | +5.23 | 0.57 | 39.9 | -6.69 | -43.21 | -0.010 / 0.024 | 105 | 0.81 | 0 |
| fs -40 C 1.98 V, typical MIM | 14 | -0.76 | +12.14 | 0.64 | 39.9 | -6.62 | -43.30 | -0.009 / 0.033 | 107 | 0.80 | 0 |
| fs 85 C 1.62 V, typical MIM | 32 | +1.80 | -14.41 | 0.51 | 39.9 | -6.71 | -46.19 | -0.052 / -0.012 | 123 | 1.16 | 0 |
| fs 85 C 1.98 V, typical MIM | stopped at the start-up check: VL common mode 20.5 mV from vcm at reset release | | | | | | | | | | |
| sf -40 C 1.62 V, typical MIM | 15 | -2.40 | +7.84 | 0.74 | 40.0 | -6.67 | -41.94 | 0.222 / 0.253 | 110 | 0.77 | 0 |
| sf -40 C 1.98 V, typical MIM | 13 | -0.70 | +14.67 | 0.59 | 40.0 | -6.59 | -42.12 | 0.226 / 0.262 | 110 | 0.79 | 0 |
| sf 85 C 1.62 V, typical MIM | 26 | -1.37 | -10.67 | 0.67 | 39.9 | -6.60 | -46.95 | 0.163 / 0.187 | 130 | 1.05 | 0 |
| sf 85 C 1.98 V, typical MIM | 24 | +1.06 | -5.66 | 0.66 | 40.1 | -6.41 | -47.25 | 0.167 / 0.189 | 132 | 1.05 | 0 |
| ss -40 C 1.62 V, low MIM | 9 | -1.29 | +25.50 | 0.74 | 39.9 | -6.73 | -41.34 | 0.145 / 0.189 | 114 | 0.63 | 0 |
| ff 85 C 1.98 V, high MIM | 33 | +1.19 | -17.55 | 0.63 | 40.1 | -6.37 | -47.47 | 0.022 / 0.054 | 123 | 1.27 | 1 |

Against the locked rows, the 11 crossings with figures meet every one: the
cut-off within 4% (-2.57 to +1.80%), gain, ripple, attenuation (at least 30 dB),
THD (-41.34 dB at worst against -40 dB), the ladder's junction (0.226 V at
worst against 0.25 V), noise and supply current, and no run flagged cal_fail.
They miss the project's replica-junction row at sf -40 C at both supply ends
(0.253 and 0.262 V against 0.25 V), as cold_high does, and the stretch rows:
the cut-off within 2% at ff -40 C 1.98 V low MIM (-2.57%) and sf -40 C 1.62 V
(-2.40%), and THD below -50 dB at every crossing.

Two crossings stop at the start-up check, both hot: ss 85 C 1.62 V with high
MIM (VL's common mode 21.4 mV from vcm at reset release) and fs 85 C 1.98 V
(20.5 mV). The common mode there is static, not slow: it is the common-mode
error of the lvt mirror and the loads (Sec. 4, doc/notes/node_cm_hot_slow.md),
just over the 20 mV band that defines start-up, and the bench prints nothing
after that check. Three attempts on it are in Sec. 13, none kept; both
crossings stay listed in signoff/pending.

At ff 85 C 1.98 V with high MIM one strobe disagreed with its hold voltage;
both passes still ended at code 33. At sf -40 C 1.62 V the first run of this
crossing (on commit b7d85ae, before the bench change of commit 60d1c92)
stopped because run 2's AC fell into a second DC state of the ladder
(doc/notes/second_dc_state.md); the run above is after the fix.

An earlier, partial run of make crossings on the circuit of commit d7e4e8d with
the unmerged extraction (started at 16:49 on 2026-12-24 beside other runs and
stopped after five crossings) gave the same figures, to the digits printed,
at the four crossings it finished (ff -40 C 1.98 V, ff 85 C 1.62 V, fs -40 C
1.62 V and 1.98 V), and the same start-up stop at ss 85 C 1.62 V.

## 10. Mismatch over 30 seeds (make mismatch SAMPLES=30)

Run C is the record: make mismatch SAMPLES=30 at typical on commit ccb159e
(the landed netlist, extracted OTA), started at 01:51 and finished at 02:55 on
2026-12-25, eight runs at a time, with only short decks beside it (Sec. 13).
The summary is make's own (benches/samples.py); the rms was computed from
the same command.log files. Seeds 1 to 23 but 22 gave, to the digits
printed, the figures of run B, and seeds 1 to 10 those of the CI run.

Run B: the same command on the circuit of commit d7e4e8d, started at 18:18 on
2026-12-24 and stopped at 20:33 when that session ran out of time, with seeds
1 to 23 done but 22.

Run A: the same command on commit 60d1c92, whose extraction had its parallel
fingers merged (Sec. 12, attempt 4, since reverted), 00:54 to 01:12 on
2026-12-25. The merged netlist is the same circuit with the same spread per
device, but its devices draw other numbers from the same seeds, so seed K
there is not seed K here.

| Run | seeds with figures | calibrated: mean / sd / rms / worst (%) | at code 20: mean / sd / rms / worst (%) | stopped at the start-up check |
|---|---|---|---|---|
| C, landed netlist | 29 of 30 | +0.53 / 1.20 / 1.29 / +2.77 (seed 1) | -0.16 / 1.82 / 1.80 / -3.84 (seed 28) | seed 12 (VL 21.6 mV) |
| B, landed netlist, stopped | 21 of the 22 run | +0.86 / 1.09 / 1.37 / +2.77 (seed 1) | -0.18 / 1.80 / 1.77 / -3.42 | seed 12 (VL 21.6 mV) |
| A, merged netlist | 28 of 30 | +0.90 / 1.14 / 1.43 / +3.89 (seed 29) | -0.84 / 1.52 / 1.71 / -4.18 (seed 5) | seeds 2 (VL 23.4 mV) and 17 (outputs 27.1 mV) |

In run C every one of the 29 seeds with figures lies within 4% after
calibration (worst +2.77%), and the rms, 1.29%, misses the 0.8% aimed at.
Calibration narrows the spread from 1.82% at code 20 to 1.20%, and leaves a
mean of +0.53% against +0.20% without mismatch: the local mismatch between
the replica and the ladder, which the search cannot see (Sec. 5). Seed 12
gives no figure: with local mismatch, the static node common mode at typical
leaves the 20 mV band at reset release (doc/notes/node_cm_hot_slow.md), as at
the two hot crossings of Sec. 9, so not every one of the 30 seeds is shown
within 4%. Run A, with other draws, shows the same picture with two such
seeds. mismatch_30 stays in signoff/pending. The model's yield over 200 draws
with the OTA bench's spreads stands beside this run in Sec. 15.

## 11. Junction, pair margin and top Gm (three-way trade on the OTA)

Rows junction_020, replica_junction, ota_pair_margin and ota_top_margin all
move with the pair's source potential against its drain and its bulk. Each
attempt below changed a copy of the OTA schematic's netlist made outside the
repository, and was run with benches/ota_margin.sp (the pair's Vsd - Vdsat at
code 45 and its forward source-to-bulk bias at codes 18 and 32 and the largest over all codes) and
benches/ota.sp through scripts/run_deck.sh, on the circuit of commit b7d85ae
(the circuit of d7e4e8d), in the session of 2026-12-24 before 21:00. The large-
signal ratio is Gm at 250 mV over small-signal Gm. No attempt was run through
the chip bench.

| Attempt | cold_high forward bias at code 18 / 32 / largest over the codes (mV) | hot_low margin at code 45 (mV); 50 mV held up to code | hot_low Gm at code 63 (uS) | typical Gm at code 0 / 20 / 63 (uS) | large-signal ratio, typical / ff -40 C 1.98 V |
|---|---|---|---|---|---|
| kept: pair 20/2, tail 128/2, loads 68.6/2, follower sinks 4/2 | 228 / 248 / 284 | 18.6; 37 | 46.9 | 25.6 / 39.5 / 61.2 | 0.945 / 0.931 |
| 1: follower sinks 8/2 | 202 / 219 / 249 | -20.9; 28 | not read | not read | not read |
| 2: pair 40/2 | 175 / 188 / 210 | 7.2; 34 | about 28% above kept | not read | 0.900 / 0.878 |
| 3: pair 40/2, tail 88/2, loads 47.2/2 | 151 / 161 / 179 | 74; 52 | 53.0 | 24.7 / 40.1 / 64.0 | 0.872 / 0.837 |
| 4: pair 28/2, tail 108/2, loads 57.9/2 | 188 / 202 / 228 | 45.9; 43 | 50.4 | 25.7 / 40.4 / 63.2 | 0.917 / 0.896 |

At typical the kept OTA keeps 273 mV of margin at code 45 and its DC gain is
31.9 dB (33.4 dB in attempt 3). Attempt 2 made the Gm step at hot_low negative
(-0.19%) near the top code; attempts 3 and 4 keep it positive (least step
0.49% and 0.30%). The cold_high ratio was 0.889 in attempt 4 and 0.831 at
sf -40 C in attempt 3.

What the attempts show: a stronger follower sink (attempt 1) lowers the
source, which eases the junction one for one but takes the same amount from
the hot_low margin; the two rows move together under any shift of the
follower. A wider pair (attempts 2 to 4) lowers its Vsg and so eases both at
once, but its smaller overdrive lowers the large-signal ratio, and the THD of
the ladder follows one minus that ratio. Scaled that way from the ff -40 C
1.98 V low-MIM crossing (Sec. 9, -41.95 dB with a ratio of 0.931), THD there
would be about -34.6 dB in attempt 3 and -38.4 dB in attempt 4: estimates, not
runs, and both fail the locked THD row of -40 dB. Attempt 4, the nearest,
meets the 10% top margin (50.4 uS, 14.5% over the 44.0 uS hot_low needs) but
still misses the 0.20 V junction row (228 mV at cold_high, the largest over the codes) and the
50 mV pair margin at hot_low's code 45 (45.9 mV), beside its THD estimate.
None of the four attempts met all four rows together with the locked THD row,
and the kept OTA keeps THD. The four rows stay
in signoff/pending as unmet with the kept OTA's figures.

## 12. CPU time of one chip run

python3 benches/chip.py --corner tt --temp 27 --vdd 1.8 (make sim at
typical) under /usr/bin/time, each in a clone of the commit named, on
2026-12-24. The baseline and attempts 2 and 3 ran beside two other ngspice
runs, attempt 4 beside one. CPU time is the user time of the whole bench
(three ngspice processes: run1_op, run1, run2).

| Attempt | commit | OTA instances / DAC instances | CPU (s) | wall | code, fc_error (%), THD (dB) |
|---|---|---|---|---|---|
| baseline | fd68375 | 88 / 249 | 697 | 11:44 | 20, +0.201255, -45.2704 |
| 1: KLU solver | d7e4e8d | 88 / 249 | 1270 | 21:16 | 20, +0.201, not read |
| 2: largest time step 40 ns instead of 20 ns | fd68375 | 88 / 249 | 636 | 10:44 | 20, +0.201255, -45.2713 |
| 3: Magic's own merge (ext2spice merge conservative) | fd68375 | 26 / 249 | 344 | 5:48 | 20, +0.192142, -45.2705 |
| 4, not kept: scripts/merge_parallel.py and the DAC's arrays as mult = N | 5bbafc3 | 26 / 39 | 211 | 3:33 | 20, +0.201255, -45.2704 |

Attempt 1 ran in the session of 2026-12-24 before 21:00 (doc/notes/klu_solver.md).
The extracted OTA has 88 device instances for 21 in its schematic: each
wide device is drawn as two to eight fingers, and the dummies are devices of
their own. Magic's own merge (attempt 3) writes one finger's junction area
and perimeter times M, which is up to 20% off on an output node, and moved
the cut-off by 0.009%. Attempt 4 merged each set of parallel fingers with a
short script in make pex that summed each net's junctions over the fingers,
and wrote the bias DAC's unit arrays as single instances of mult = N. It gave
every figure of the baseline to the digits printed, at less than a third of
its CPU time, and the 13 crossings ran on it in 181 to 255 s each (Sec. 9).

Attempt 4 was not kept, and commit 5bbafc3 was reverted. Each merged device
carries mult = N, which the kit's mismatch expressions read, so its spread is
that of N independent fingers together, but fewer devices draw the fixed
seeds, so every seed gives other numbers. On the merged netlist the 30-seed
run (Sec. 10, run A) had seeds 2 and 17 stop at the start-up check, and seed 2 is one
of the ten seeds of the fc_error_mismatch row, which the unmerged netlist met
in the CI run of commit d7e4e8d. That row would then fail. The node common
mode, just over the 20 mV band, is the cause (Sec. 9, doc/notes/node_cm_hot_slow.md),
and the merge waits for its fix, after which all seeds are judged again in
any case. One chip run on the landed netlist stays at about 12 CPU-minutes at
typical (697 s in the baseline above), against the 6 asked.

The whole of CI, .ci/run on a clean clone of commit 4af649e with an empty
HOME and nothing else running, took 30 minutes 37 seconds on 8 cores on
2026-12-25 (01:13 to 01:44), of which the spec group of signoff/filter.toml,
with its 15 chip runs eight at a time, took 1813 s. The run of commit d7e4e8d
on 2026-12-24 took 70 minutes beside other runs. A second clean-clone run, of
commit 1d1bbba (documents and pending text changed since 4af649e), took 34
minutes 11 seconds (03:03 to 03:37 on 2026-12-25, spec group 2024 s), exit 0,
SIGNOFF PASS ota and SIGNOFF OPEN filter.

## 13. Node common mode at the hot crossings (three attempts)

The two hot crossings of Sec. 9 and some mismatch seeds (Sec. 10) stop because
a ladder node's static common mode lies just over 20 mV from vcm at reset
release. The attempts below were judged on a short deck outside the
repository, a copy of benches/cmfb.sp's ladder without its loop breakers:
filter_core with the load OTA, biased by the bias DAC at code 20, whose
operating point gives the common mode of V1, VL and the outputs less vcm.
It ran through scripts/run_deck.sh on commit ccb159e at 01:52 to 02:08 on
2026-12-25, beside the 30-seed run. With the extracted OTA it gives VL at
+21.3 mV at ss 85 C 1.62 V high MIM and +20.2 mV at fs 85 C 1.98 V, against
21.4 and 20.5 mV at reset release in the chip bench; the attempts changed a
copy of the OTA schematic's netlist, so their baseline is the schematic's.
The OTA figures are benches/ota.sp at typical and benches/ota_margin.sp at
hot_low, on the same copies.

| OTA | V1 / VL / out, least over nine corners (mV) | V1 / VL / out, largest (mV) | all nodes, span (mV) | DC gain, typical (dB) | hot_low: margin at code 45 (mV); 50 mV up to code |
|---|---|---|---|---|---|
| extracted, kept | -18.2 / -13.9 / -18.2 (ff -40 C 1.98 V) | 17.4 / 21.3 / 17.6 (ss 85 C 1.62 V) | 39.5 | not run | not run |
| schematic, kept | -17.1 / -12.3 / -17.4 (sf -40 C 1.62 V) | 21.6 / 25.6 / 21.7 (fs 85 C 1.98 V) | 43.0 | 31.9 | 18.6; 37 |
| 1: CMFB triodes L 2.5 to 3.5 um | 0.7 / 5.2 / 0.8 | 30.9 / 34.4 / 31.0 | 33.7 | 33.3 | -48.1; 26 |
| 2: mirrors 48/1 to 96/2 | -3.9 / 1.1 / -3.9 (one corner in the second state) | 29.8 / 33.9 / 30.0 | 37.7 | 33.2 | 43.8; 43 |
| 3: attempts 1 and 2, loads 68.6 to 67.2 um | -9.7 / -5.3 / -9.7 (one corner in the second state) | 16.6 / 20.1 / 16.6 | 29.8 | 34.6 | -25.0; 30 |

The nine corners were tt 27 C 1.8 V; ss 85 C 1.62 V high MIM; fs 85 C 1.98 V;
fs 85 C 1.62 V high; ff 85 C 1.98 V low; ss -40 C 1.62 V high; sf -40 C
1.98 V high; sf -40 C 1.62 V; ff -40 C 1.98 V low. In attempts 2 and 3 the
operating point at sf -40 C 1.62 V came out in the second DC state of the
ladder (nodes 370 to 405 mV above vcm, doc/notes/second_dc_state.md), which is
left out of their columns. Gm at typical moved by less than 2% in every
attempt, and the large-signal ratio by less than 0.002.

The common mode runs from about -18 mV cold to +21 to +26 mV hot, and VL sits
4 to 5 mV above V1 and the outputs at every corner, having no gneg cell. A
longer triode raises the CMFB's gain and narrows the span by a fifth, but its
larger drop lifts the mirror and takes the pair's margin at hot_low; the
longer mirror gives margin back and gain, but also lets the solver find the
second state. None of the three brings the span within the 40 mV band less
the few mV that local mismatch adds, with the pair margin kept, so no change
was made to the circuit. The crossings row stays in signoff/pending with the
figures of Sec. 9.

## 14. The model at the five corners (model bench)

From the clean-clone CI run of commit 87021cd (2026-12-25, done at 07:25),
the model bench beside the chip bench of the same run. The model is fitted at
each corner from the OTA, node common-mode and switched-capacitor decks of
the bench itself (extracted OTA), and fc_agree_pct compares its cut-off with
a transistor AC of the filter at codes 0, 20, 63 and the model's code.

| Figure | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| fc_agree_pct, worst of the codes (%) | +0.27 | +0.56 | +0.43 | +1.72 | -0.19 |
| law residual, rms (%) | 0.057 | 0.080 | 0.039 | 0.059 | 0.101 |
| DAC base / Vdsat at code 20 (codes / mV) | 24.6 / 50 | 24.6 / 50 | 24.5 / 300 | 22.8 / 325 | 24.9 / 50 |
| balance (model) / code (model, chip) | 20.93 / 20, 20 | 20.91 / 20, 20 | 18.59 / 18, 17 | 44.29 / 44, 45 | 17.98 / 17, 18 |
| cut-off error at the code (model, chip, %) | +0.23, +0.20 | -1.40, -1.32 | +1.06, -1.03 | +3.41, +3.15 | -3.87, -1.78 |
| cut-off error at the balance (model, %) | +2.00 | +0.31 | +2.20 | +3.66 | -1.95 |
| THD (model, chip, dB) | -48.7, -45.3 | -45.4, -42.9 | -50.7, -46.7 | -49.3, -45.3 | -45.3, -42.7 |
| ladder junction (model, chip, V) | 0.079, 0.079 | 0.165, 0.165 | -0.013, -0.015 | -0.026, -0.023 | 0.233, 0.235 |
| noise (model, chip, uV rms) | 119.1, 119.9 | 103.8, 103.5 | 135.0, 138.1 | 111.6, 115.3 | 109.2, 106.2 |
| top code with 50 mV of pair margin (model) | 63 | 63 | 63 | 44 | 63 |

The model's cut-off agrees with the transistors within 1.72% at every code
and corner, the junction within 3 mV and the noise within 4%. Its code is
the chip's at three corners and one off at fast_hot and cold_high, where the
balance lies within a tenth of a code of the chip's code
(doc/notes/model_code_rounding.md). THD is 2.5 to 4 dB lower by the model:
its cubic term covers the OTAs' differential transfer, and the input OTA's
share of it, which Sec. 17 uses, is the largest. At hot_low the fit puts
Vdsat at 325 mV and the top code with 50 mV of margin at 44, against 37 from
the schematic's device probes (make margin, Sec. 4).

## 15. Cut-off yield through the model (make yield DRAWS=200)

make yield DRAWS=200 on the files of commit 18dfd8a before it was made,
2026-12-25 from 05:13, and again in the clean clone of commit 87021cd after
its CI run (07:29), with the same figures to the digits printed. The OTA bench's transistor mismatch run at typical
(30 samples, extracted OTA) gave one-sigma spreads of 1.41% in Gm at code 20,
5.23 mV of input offset and 0.010% on a C1-sized capacitor. The model, fitted
at typical, drew these for each of the seven ladder OTAs, the two replica OTAs,
every capacitor (scaled by the area law) and the eight squares of C_sc, ran
both chopped passes of the search on each draw, and took the cut-off of the
ladder at the code found.

| Run | draws | within 4% | within 2% | mean / sd / rms / worst (%) | at code 20: sd (%) |
|---|---|---|---|---|---|
| model, make yield DRAWS=200 | 200 | 92.5% | 50.0% | +1.75 / 1.68 / 2.42 / +6.21 | 0.96 |
| transistors, Sec. 10 run C | 30 | 29 of 30 (seed 12 stopped at the start-up check) | not counted | +0.53 / 1.20 / 1.29 / +2.77 | 1.82 |

The two spreads do not agree, and the model is the more pessimistic. Its mean
sits about one code above the transistors': with any replica offset, the two
passes end on opposite sides of the balance (20.93 at typical) and their
rounded mean is 21, while the 29 transistor seeds landed on codes 19 to 23
with a mean near 20.4. Its calibrated spread (1.68%) is larger than the
transistors' (1.20%): the cut-off's sensitivities to each ladder OTA's Gm are
-0.11 (V1 termination), +0.28, +0.38, +0.30, +0.39 (the gyrator) and -0.10 (V3
termination), root-sum-square 0.70, so 1.41% per OTA gives 0.99% from the
ladder and 1.0% from the replica's two OTAs, with the code's step of about
1.5% on top. The transistor run's lower spread at the calibrated code and
higher one at code 20 (1.82%, where the model has 0.96% because the DAC's own
mismatch is common to the replica and the ladder and is not drawn) point to
mismatch that the replica and the ladder share in the transistors and that
the model draws as independent. The specification's mismatch row is judged on
the transistors; the yield figure is a model estimate.

## 16. Code-indexed large-signal correction (decided with the model)

The replica's OTAs each carry 125 mV, where the cubic term lowers their Gm
below the small-signal Gm that sets the ladder's cut-off. The signoff sim of
the model bench at the five corners (2026-12-25, 04:59, files of commit
18dfd8a) gives that large-signal term at each corner's calibrated code.

| Corner | code | k3 (1/V2) | large-signal term | against typical | after a code-indexed correction |
|---|---|---|---|---|---|
| typical | 20 | -0.848 | 1.32% | +0.00% | +0.00% |
| slow_cold | 20 | -1.214 | 1.89% | +0.57% | +0.57% |
| fast_hot | 18 | -0.681 | 1.06% | -0.26% | -0.31% |
| hot_low | 44 | -0.835 | 1.28% | -0.04% | +0.25% |
| cold_high | 17 | -1.215 | 1.89% | +0.57% | +0.50% |

The typical term is folded into C_sc. What is left varies with the corner
(k3 at code 20 is -0.85 at typical and -1.21 at slow_cold), not with the
code, so a correction indexed by the code, taken from the typical curve,
would leave the worst corner at 0.57% and make hot_low worse. The item was
removed from signoff/pending, and the logic has no such correction.

## 17. THD stretch row, attempt 1: the input stage in two OTAs

The model's cubic term at typical (model bench, files of commit 18dfd8a)
placed the distortion: the input OTA sees the whole 150 mV amplitude while
every inner node swings about 75 mV, so its third harmonic was 12 dB above
any other OTA's and set THD alone (-46.8 dB of the model's -48.7 dB at
typical, -43.4 of -45.3 dB at cold_high). The input stage was split into two
OTAs, each taking one side of the input against vcm as the replica's OTAs
do, so that each sees half the swing; a fourth gneg cell serves the extra
output on V1. The model predicted -62.9 dB at typical.

The chip bench ran the change at the five corners on a copy of commit 18dfd8a
(make sim's settings at each corner, extracted OTA), 2026-12-25 from 05:20
(typical) and 06:00 (the other four).

| Figure | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| THD, before (dB) | -45.27 | -42.90 | -46.72 | -45.30 | -42.73 |
| THD, split input (dB) | -52.27 | -51.36 | -52.94 | -49.15 | -50.47 |
| cut-off error, split input (%) | -0.06 | -1.70 | -1.31 | +2.85 | -2.01 |
| ladder junction, split input (V) | 0.051 | 0.137 | -0.043 | -0.052 | 0.207 |
| noise, split input (uV rms) | 126.8 | 109.2 | 146.1 | 121.9 | 112.3 |
| supply current, split input (mA) | 1.02 | 0.93 | 1.00 | 1.58 | 0.98 |
| code, split input | 20 | 20 | 17 | 45 | 18 |

THD improves by 3.8 to 8.5 dB and meets the stretch row at four corners;
hot_low misses it by 0.85 dB. The ladder junction falls by 28 to 32 mV, the
cut-off moves by -0.4 to +0.3%, noise rises by about 6% with the eighth OTA,
and the supply current at typical by 0.09 mA, within the specification's
1.5 mA. The model gave -62.9 dB at typical against the transistors' -52.3 dB:
with the input stage split, the OTAs' differential cubic no longer sets THD,
and what is left (for example the gneg cells and the nodes' common-mode
swing) is outside the model.

The change was committed (b9e8552) and REVERTED after its clean-clone CI run
(started 06:17 on 2026-12-25, 33 minutes 25 seconds, exit 2). Its new
instances change every mismatch seed's draws, and sample 6 of the ten fixed
seeds of the locked mismatch row then stopped at the start-up check, with
VL's common mode 25.7 mV from vcm at reset release. This is the static node
common-mode fault of Sec. 9, 10 and 13 (seed 12 of the 30-seed run, seed 2 of
the merged netlist of Sec. 12), which the split neither causes nor mends. The
split can come back with that fix. The same run also failed the project row
model_cutoff at cold_high (-4.11%): see doc/notes/model_code_rounding.md.

## 18. Calibrated cut-off over the range by the model, checked on transistors

The model bench was run outside sign-off (python3 benches/model.py, as make
model) at 1.8 V for every process at -40, 27 and 85 C, each with the MIM
corner that scripts/header.sh gives the process, on commit 87021cd,
2026-12-25 from 07:31. make model CORNER=ss in the clean clone of that
commit, after its CI run, printed the figures of the ss 27 C row. Its cut-off agreed with the transistor AC within
0.65% at every code compared. ff -40 C stopped, because the filter's cut-off
at code 63 lies above the 2 MHz that the cut-off measurement searches. Of the
four crossings below, fs 85 C 1.62 V agreed within 1.58% (code 63), and
sf -40 C 1.62 V missed the specification's 2% at code 63 with +2.61% (1905
against 1856 kHz), while its other codes agreed within 0.4%. The model's
agreement row is held at the five locked corners, where it is met; this miss
at a crossing is listed in signoff/pending (model_agreement_crossing).

| Model, 1.8 V: code, calibrated cut-off error (%) | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, typical MIM | 12, -4.88 | 20, +0.23 | 27, +4.06 |
| ss, high MIM | 19, +0.14 | 29, +4.81 | 37, +7.29 |
| ff, low MIM | stopped | 14, -1.85 | 19, +0.64 |
| fs, typical MIM | 14, -3.57 | 23, +2.45 | 30, +3.34 |
| sf, typical MIM | 12, -5.92 | 21, +1.22 | 27, +3.89 |

Six of these outside the specification's 4% called for transistors. The
chip bench at ss 27 C 1.8 V (make sim's settings, run in the working tree of
commit 87021cd) and at ss -40 C 1.8 V (make sim CORNER=ss TEMP=-40 in its
clean clone) were run, and the model was run at four crossings whose chip
results are in Sec. 9.

| Corner | model: balance, code, cut-off error | chip bench: code, cut-off error |
|---|---|---|
| ss 27 C 1.8 V, high MIM | 29.53, 29, +4.81% | 27, +1.50% |
| ss -40 C 1.8 V, high MIM | 19.25, 19, +0.14% | 19, +0.18% |
| fs 85 C 1.62 V, typical MIM | 32.22, 32, +2.50% | 32, +1.80% |
| sf -40 C 1.62 V, typical MIM | 14.15, 14, -4.73% | 15, -2.40% |
| sf -40 C 1.98 V, typical MIM | 11.58, 11, -5.63% | 13, -0.70% |
| sf 85 C 1.98 V, typical MIM | 26.39, 26, +4.60% | 24, +1.06% |

With the five locked corners (Sec. 14), the model's code is the chip's at
four of eleven corners and one or two codes away at the rest, on both sides, so its
calibrated cut-off can be 3 to 5% from the transistors'. The sweep above
therefore flags corners without showing them out of the specification's 4%,
and the one flagged corner that was run on transistors (ss 27 C) gives
+1.50%. The likely cause is the hold nodes' common mode, which the model puts
at vcm: Sec. 6 found the replica's outputs 10 to 12 mV above the ladder's
nodes, and at 1.4 to 1.7 per volt of output common mode that moves the
replica's Gm by about one code. Modelling it, and checking the model's code
at more corners on transistors, was not done; until then the transistor
crossings of Sec. 9 stand for the range.

Attempt 1 on that miss: at sf -40 C 1.62 V the nodes sit +50 mV (V1, V3) and
+61 mV (VL) from vcm at code 63, beyond the +-30 mV over which the bench
measures Gm's common-mode sensitivity, and Gm bends there. The bench was
changed on a copy to fit a parabola through output steps of -60, -30, +30 and
+60 mV, and run at the five locked corners' settings and the two crossings
(make model's settings, 2026-12-25 at 08:10). The miss at code 63 went from
+2.61% to +2.35%, while code 0 there moved from -0.38% to -1.07% and typical's
code 0 from -0.11% to -0.31%; the locked corners stayed within 1.62%. The
change was not kept. The model's excess phase, fitted at 2 MHz instead of
1 MHz, moved no figure by more than 0.03%.

## 19. Common-mode loop (schematic sweep over 18 corners)

The OTA's common-mode loop was sized on copies of the schematic netlist with
benches/cm_recover.sp, benches/cm_static.sp and benches/cmfb.sp, run on
2026-12-25 between 12:25 and 13:05 at the five locked corners and the 13
crossings, and with 16 to 24 fixed mismatch seeds of a static deck at code 20
(typical, vcm 1.2 V, MC_MM_SWITCH set, seeds 1 to 24). The ladder capacitors
were those before the trim of commit 4cebd7b. Each row below is one attempt.

| Attempt | Detector current | Compensation | Result |
|---|---|---|---|
| 1 | pbias, 2.25 uA at code 20; triodes 0.5/8, MA, MB 4/2 and then 8/4 | 0.85 pF from z to vdd | static 4 to 10 mV low at sf -40 C 1.62 V; with MA, MB 8/4 a low DC state (nodes at 0.17 V) at code 63 at fs 85 C 1.62 V, and at tt with vcm at 1.15 V |
| 2 | pbias; triodes 0.5/4, MA, MB 16/4 | 0.85 pF from z to vdd | static within 4.4 mV, phase margin 63.8 degrees or more, but from the rail 33 mV off at fs -40 C 1.62 V after 10 us and a 6 us oscillation from vss at sf -40 C 1.62 V, code 63 |
| 3 | as 2 | 75 to 200 fF from z to vdd | phase margin down to -27 degrees at code 63, oscillates |
| 4 | as 2 | 0.2 pF Miller, output to z | phase margin 69.7 degrees or more, back from both rails, static within 1.9 mV; 15 mV rms over 16 seeds, worst -38 mV |
| 5 | pbias, sources 32/8, MA, MB 32/4, triodes 1/20 | as 4 | 5.3 mV rms over 16 seeds; low DC state at code 63 at 12 corners |
| 6 | from vcm (MQ), lvt sources 12/20, MA, MB 32/4, triodes 1/16 | as 4 | 3.0 mV rms; phase margin 21 to 29 degrees at code 0 |
| 7 | as 6, MA, MB 16/4, loads 80 | 0.3 pF Miller | phase margin 54.8 degrees at sf -40 C 1.62 V |
| 8 (kept) | as 6, MA, MB 12/3, loads 80 | 0.4 pF Miller | below |
| 9 | as 8 at a quarter of the area (sources 6/10, triodes 0.5/8) | 0.4 pF Miller | 7.0 mV rms, worst 18.7 mV over 24 seeds |

Attempt 8 at the 18 corners: the static common mode is the worst node's
distance from vcm at every code from 0 to 63 with vcm at 1.15, 1.2 and
1.25 V, worst_cm_mv and recover_mv are the worst node 10 us after a start at
either rail at codes 0, 20 and 63 (from vcm and from the node's static
value), and the phase margin is the least over the three nodes and the
replica at codes 0, 20 and 63.

| Corner | static CM (mV) | worst_cm_mv | recover_mv | phase margin (deg) |
|---|---|---|---|---|
| typical | 2.99 | 2.46 | 0.005 | 74.7 |
| slow_cold | 3.07 | 2.52 | 0.008 | 72.2 |
| fast_hot | 2.96 | 2.35 | 0.016 | 75.9 |
| hot_low | 4.29 | 3.72 | 0.009 | 78.0 |
| cold_high | 3.51 | 2.81 | 0.011 | 67.7 |
| ss 85 C 1.62 V, high MIM | 4.84 | 4.27 | 0.008 | 78.5 |
| ff -40 C 1.98 V, low MIM | 3.30 | 2.64 | 0.015 | 68.8 |
| ff 85 C 1.62 V, low MIM | 3.25 | 2.55 | 0.011 | 75.2 |
| fs -40 C 1.62 V, typical MIM | 2.71 | 2.17 | 0.009 | 72.3 |
| fs -40 C 1.98 V, typical MIM | 2.80 | 2.27 | 0.014 | 73.6 |
| fs 85 C 1.62 V, typical MIM | 4.29 | 3.72 | 0.009 | 78.6 |
| fs 85 C 1.98 V, typical MIM | 4.32 | 3.77 | 0.014 | 79.1 |
| sf -40 C 1.62 V, typical MIM | 3.74 | 3.01 | 0.005 | 67.2 |
| sf -40 C 1.98 V, typical MIM | 3.51 | 2.79 | 0.010 | 68.7 |
| sf 85 C 1.62 V, typical MIM | 3.28 | 2.74 | 0.008 | 75.1 |
| sf 85 C 1.98 V, typical MIM | 3.25 | 2.70 | 0.007 | 75.8 |
| ss -40 C 1.62 V, low MIM | 3.07 | 2.52 | 0.009 | 73.8 |
| ff 85 C 1.98 V, high MIM | 2.96 | 2.35 | 0.016 | 74.5 |

Over 24 seeds attempt 8 gave 4.3 mV rms and a worst node of 10.0 mV at code
20 (schematic). On the extracted OTA of commit 4cebd7b the three decks gave
at the five locked corners a static common mode within 4.45 mV (hot_low),
worst_cm_mv 3.84 mV, recover_mv 0.009 mV and a phase margin of at least 74.3
degrees (cold_high), through scripts/run_deck.sh --extracted.

## 20. Crossings on the common-mode loop (make crossings)

make crossings on commit 4cebd7b (extracted OTA, merged fingers), one chip run
at a time followed by scripts/run_deck.sh --extracted with benches/cm_recover.sp
(every node from vdd and from vss at codes 0, 20 and 63) and
benches/cm_static.sp (every code, vcm at 1.15, 1.2 and 1.25 V), started at
13:34 and finished at 14:44 on 2026-12-25 beside the 30-seed run of Sec. 21
and other chip runs. 4228 s wall, 4012 s user. All 13 crossings gave every
figure.

| Crossing | code (a, b) | fc_error (%) | at code 20 (%) | ripple (dB) | atten (dB) | gain (dB) | THD (dB) | junction / replica (V) | noise (uV) | static CM (mV) | from the rails: worst_cm_mv / recover_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 85 C 1.62 V, high MIM | 39 (39, 39) | -1.41 | -22.47 | 0.62 | 39.7 | -6.73 | -47.64 | 0.124 / 0.148 | 154 | 5.01 | 4.40 / 0.004 |
| ff -40 C 1.98 V, low MIM | 6 (6, 6) | -0.91 | +29.98 | 0.62 | 39.9 | -6.83 | -41.61 | 0.042 / 0.100 | 125 | 3.62 | 2.88 / 0.006 |
| ff 85 C 1.62 V, low MIM | 21 (21, 21) | -1.71 | -3.21 | 0.66 | 39.9 | -6.75 | -46.58 | -0.012 / 0.020 | 158 | 3.85 | 3.09 / 0.007 |
| fs -40 C 1.62 V, typical MIM | 16 (16, 16) | -0.86 | +6.00 | 0.57 | 39.7 | -6.87 | -43.10 | -0.012 / 0.025 | 124 | 3.11 | 2.52 / 0.007 |
| fs -40 C 1.98 V, typical MIM | 13 (13, 13) | -0.77 | +12.24 | 0.58 | 39.8 | -6.78 | -43.16 | -0.011 / 0.033 | 126 | 3.20 | 2.62 / 0.008 |
| fs 85 C 1.62 V, typical MIM | 36 (36, 36) | -0.55 | -17.37 | 0.54 | 39.8 | -6.79 | -45.85 | -0.043 / -0.012 | 158 | 4.45 | 3.84 / 0.004 |
| fs 85 C 1.98 V, typical MIM | 33 (33, 33) | +2.07 | -13.02 | 0.53 | 40.0 | -6.55 | -46.20 | -0.041 / -0.003 | 162 | 4.50 | 3.90 / 0.007 |
| sf -40 C 1.62 V, typical MIM | 14 (14, 14) | -1.08 | +9.29 | 0.59 | 39.8 | -6.85 | -41.80 | 0.221 / 0.254 | 124 | 4.08 | 3.30 / 0.009 |
| sf -40 C 1.98 V, typical MIM | 11 (11, 11) | -0.80 | +16.30 | 0.57 | 39.9 | -6.77 | -41.83 | 0.222 / 0.262 | 126 | 3.81 | 3.05 / 0.008 |
| sf 85 C 1.62 V, typical MIM | 29 (29, 29) | -1.78 | -13.35 | 0.65 | 39.8 | -6.72 | -47.05 | 0.169 / 0.191 | 157 | 3.90 | 3.14 / 0.007 |
| sf 85 C 1.98 V, typical MIM | 27 (27, 27) | +1.51 | -8.40 | 0.54 | 40.0 | -6.52 | -47.34 | 0.173 / 0.193 | 159 | 3.65 | 2.93 / 0.010 |
| ss -40 C 1.62 V, low MIM | 8 (8, 8) | +0.21 | +25.33 | 0.53 | 39.8 | -6.91 | -41.09 | 0.143 / 0.189 | 128 | 3.48 | 2.89 / 0.005 |
| ff 85 C 1.98 V, high MIM | 37 (38, 36) | +0.94 | -19.57 | 0.50 | 40.0 | -6.47 | -47.38 | 0.031 / 0.057 | 155 | 3.52 | 2.82 / 0.008 |

Every crossing meets every locked row: the cut-off within 4% (-1.78 to
+2.07%), gain, ripple, attenuation, THD (-41.09 dB at worst against -40 dB),
the ladder's junction (0.222 V at worst against 0.25 V), noise, and none
asserts cal_fail. No crossing and no code latches from either rail: every
node is back within 0.011 mV of its static value 10 us after a start at vdd
or at vss, and the static common mode lies within 5.01 mV of vcm at every
code and vcm. The two crossings that stopped at the start-up check in Sec. 9
now start within 2.2 us. The replica-junction project row is missed at sf
-40 C (0.254 and 0.262 V), as at cold_high, and the cut-off stretch row (2%)
at fs 85 C 1.98 V (+2.07%). The sf -40 C 1.62 V crossing, where the ladder
latched (design review, M1), calibrates at code 14 with -1.08%.

## 21. Mismatch over 30 seeds on the common-mode loop

make mismatch SAMPLES=30 at typical on commit 4cebd7b (extracted OTA with
merged fingers, the DAC's arrays as mult = N), started at 13:35 and finished
at 13:58 on 2026-12-25, eight runs at a time beside make crossings. 1403 s
wall, 9644 s user. The summary is make's own (benches/samples.py), and the
other columns were read from the same command.log files.

| Figure | value |
|---|---|
| seeds with figures | 30 of 30 |
| calibrated cut-off: mean / sd / rms / worst (%) | -0.08 / 0.83 / 0.82 / -2.03 (seed 16) |
| within 4% / within 2% | 30 / 29 |
| cut-off at the reset code: mean / sd / worst (%) | -2.16 / 1.49 / -5.86 (seed 28) |
| calibrated code | 19 to 24 |
| code_a and code_b apart, worst | 10 codes |
| cal_fail asserted | none |
| start-up (us), worst | 1.88 |

Every seed starts (the nodes' common mode enters the 20 mV band within
1.9 us of the supply ramp), calibrates and lies within 4%, against 29 of 30
in Sec. 10, whose seeds drew other numbers. The rms, 0.82%, is at the 0.8%
aimed at. The merged netlist draws other numbers from the same seeds than the
landed netlist of Sec. 10, so seed K here is not seed K there. The two passes
still differ by up to 10 codes, the offsets of later work.

## 22. Supply ramps and vcm moved

The chip bench (benches/chip.py with --ramp-us and --vcm, extracted OTA of
commit 4cebd7b), run on 2026-12-25 from 13:58, six at a time beside make
crossings. With the 100 us ramp, reset release and every measurement move
with the ramp's end. A start-up of 0 us means that every node was already
within 20 mV of vcm when the ramp ended.

| Corner | vcm (V) | ramp (us) | start-up (us) | code (a, b) | cal_fail | fc_error (%) | THD (dB) | junction / replica (V) |
|---|---|---|---|---|---|---|---|---|
| typical | 1.2 | 100 | 0 | 21 (21, 21) | 0 | +0.13 | -45.30 | 0.081 / 0.109 |
| sf -40 C 1.62 V, typical MIM | 1.2 | 100 | 0 | 14 (14, 14) | 0 | -1.08 | -41.80 | 0.221 / 0.254 |
| hot_low | 1.15 | 2 | 2.23 | 63 (63, 63) | 1 | -15.27 | -43.88 | 0.030 / 0.055 |
| hot_low | 1.25 | 2 | 1.85 | 45 (45, 45) | 0 | -2.87 | -45.98 | -0.034 / -0.003 |
| cold_high | 1.15 | 2 | 1.13 | 18 (18, 18) | 0 | -0.72 | -42.74 | 0.242 / 0.269 |
| cold_high | 1.25 | 2 | 1.69 | 17 (17, 17) | 0 | -0.25 | -42.59 | 0.226 / 0.255 |

The chip starts and calibrates from the 100 us ramp at typical and at the
crossing where the ladder used to latch. With vcm moved 50 mV either way the
nodes start at every corner run, which the five-corner circuit did not
(design review, M2). At hot_low with vcm at 1.15 V the search runs to code 63
and asserts cal_fail: the gates of the pair sit 50 mV lower, the pair leaves
saturation against its mirror diode at a lower code (the pair-margin row of
signoff/pending), and Gm at code 63 is short of what the switched capacitors
ask. That bounds vcm from below at hot_low and is listed in signoff/pending.
At cold_high the replica's junction reaches 0.269 V with vcm at 1.15 V.

## 23. Static common mode over 30 seeds

signoff sim signoff/filter.toml cm_static --corner typical --samples 30 on
commit 4cebd7b (extracted OTA), 2026-12-25 from 14:00, 245 s wall, 1697 s
user. Each sample is benches/cm_static.sp: the ladder's operating point at
every code with vcm at 1.15, 1.2 and 1.25 V, with the kit's mismatch. Without
mismatch the figure is 3.14 mV. The table gives the worst of the three nodes
a sample, over the 30 samples.

| vcm (V) | code | worst (mV) | rms (mV) | samples over 10 mV |
|---|---|---|---|---|
| 1.15 | 0 | 18.0 | 9.2 | 8 |
| 1.15 | 20 | 15.3 | 7.4 | 3 |
| 1.15 | 63 | 11.8 | 6.8 | 3 |
| 1.2 | 0 | 19.0 | 10.0 | 10 |
| 1.2 | 20 | 16.2 | 7.9 | 4 |
| 1.2 | 63 | 12.3 | 6.8 | 4 |
| 1.25 | 0 | 18.0 | 10.8 | 15 |
| 1.25 | 20 | 17.1 | 8.4 | 6 |
| 1.25 | 63 | 13.2 | 6.8 | 5 |

Over all codes and the three vcm values the worst sample reaches 20.0 mV
(seed 7), and 16 of 30 samples exceed 10 mV somewhere, mostly at code 0. At
code 20 and vcm 1.2 V, near the calibrated codes of Sec. 21 (19 to 24), 26 of
30 lie within 10 mV. The spread is the detector's offset: a triode detector
refers its branch currents' mismatch to the common mode multiplied by about
0.8 V, and each node settles near the lowest threshold of its two or three
OTAs (doc/notes/cm_detector_mismatch.md, and Sec. 19 for the attempts on
device area). The start-up band of 20 mV holds at every one of the 30 chip
seeds of Sec. 21. Listed in signoff/pending.

## 24. The model's balance at hot_low

On commit 4cebd7b (extracted OTA), at hot_low the model bench (benches/model.py
--corner fs --temp 85 --vdd 1.62 --rescap high) balances the replica at code
44.3 with the cut-off at -4.85%, while the chip bench calibrates at code 55
with -1.32% (code_a and code_b both 55, no wrong decision). The calibrator
alone, held at fixed codes by copies of benches/calibrator_steps.py (50% clock,
chop low, 48 cycles a code, run on 2026-12-25 at 14:20), gives the hold
voltage below.

| Code | V_o mean over the last 2 us (mV) | V_o at the 12th strobe (mV) | hold nodes' common mode from vcm: mean / peak to peak (mV) |
|---|---|---|---|
| 40 | -2.39 | | 8.8 / 81 |
| 44 | +3.74 | -13.77 | 9.0 / 75 |
| 50 | +12.15 | -6.20 | 9.2 / 78 |
| 55 | +17.38 | -1.41 | 9.3 / 79 |
| 60 | +21.08 | | 9.3 / 81 |

The mean crosses zero near code 42, where the model balances, but the
comparator reads the hold voltage at the strobe, where it crosses zero near
code 56, where the chip ends. The hold nodes' common mode ripples by 75 to 80
mV with each dump of the switched capacitors, and at these codes Gm follows
the output common mode by about 1.7% per 10 mV, so the replica's current over
a period is not its DC current at vcm, which is what the model takes. At
hot_low Gm rises only 0.14% a code near the top, so the difference moves the
code by 11. The other four corners' model runs on the same commit gave the
balance cut-off within 0.5% of zero (slow_cold +0.26%, fast_hot -0.43%,
cold_high -0.23%). The model_cutoff row is listed in signoff/pending for
hot_low.

## 25. Clean-clone CI of the common-mode loop, and CPU time on this machine

.ci/run on a clean clone of commit c3c1582 with an empty HOME, started at
16:23 on 2026-12-25 with nothing else running, under /usr/bin/time. It exited
0 with SIGNOFF PASS ota and SIGNOFF OPEN filter. The filter's open items are
the replica-junction row at cold_high (0.262 V), the model's cut-off row at
hot_low (-4.85%) and the planted fault sc_half_b_three_squares, which that
row guards. Every other row passed at the five corners and at the ten
mismatch seeds.

| Figure | value |
|---|---|
| wall time | 1738 s (28 min 58 s) |
| CPU time, user + system | 12136 + 98 s = 203.9 CPU-minutes |
| spec group of signoff/filter.toml | 1518 s |
| faults group of signoff/filter.toml | 185 s |
| ten seeds: mean / sd / worst calibrated cut-off (%) | +0.01 / 0.90 / -1.93 |
| ten seeds: passes apart, worst; cal_fail | 10 codes (seed 1, 17 and 27); none |
| cm_recover, worst from vcm / from static (mV) | 3.84 / 0.009 |
| cm_static, worst (mV) | 4.45 (hot_low) |
| CMFB phase margin, least (deg) | 74.1 (cold_high) |

The clean-clone run of commit 0159cd1, on the machine of the session before
(the same simulations, only benches' printing changed since), took 823.8 s
wall and 5317 + 91 s of CPU time, 90.1 CPU-minutes. On this machine a chip run
at typical (python3 benches/chip.py --corner tt --temp 27 --vdd 1.8 in a clone
of c3c1582, beside one other chip run) took 499.8 + 3.6 s of CPU time and
518.6 s wall, against 271 s for the same run on commit 4cebd7b on that
machine (recorded.csv). A CPU-second here does about 0.54 of the work, so
both of the issue's CPU limits (6 CPU-minutes a chip run, 200 for CI) are met
on that machine and missed here (8.4 and 203.9), and the CI's wall time of 30
minutes is met here. Both stand in signoff/pending as ci_time and
chip_cpu_time with these figures.

## 26. The split input stage back, on the common-mode loop

The input stage is again two OTAs (xa1a, xa1b in spice/filter_core.spice),
each taking one side of the input against vcm, with a fourth gneg cell on V1
(Sec. 17). V1 now carries four OTA outputs, each with 0.33 pF a side of
Miller capacitor and detector gate, so C1 was trimmed from 46.41 to 45.96 um a
side (8.50 pF); C3 keeps 46.41 um. The model follows it (the input OTAs at
gain 0.5, their g_in at a quarter, C1 and C3 apart).

The chip bench ran at the five corners with make sim's settings on the
working tree on top of commit b84cfbc (extracted OTA), five at once beside
other runs, 2026-12-25 from 17:20. The common-mode decks ran through
`signoff sim signoff/filter.toml BENCH --corner X --samples 0` on the same
tree. The figures before the split are from the clean-clone CI run of commit
c3c1582 (Sec. 25).

| Figure | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| code | 21 | 20 | 19 | 55 | 18 |
| code_a / code_b | 21 / 21 | 20 / 20 | 20 / 18 | 55 / 55 | 18 / 18 |
| cut-off error (%) | -0.21 | -1.69 | -0.02 | -1.68 | +0.02 |
| cut-off error at code 20 (%) | -1.80 | -1.69 | +1.62 | -26.74 | +3.30 |
| THD, before (dB) | -45.3 | -42.8 | -46.7 | -44.3 | -42.7 |
| THD, split input (dB) | -52.17 | -51.32 | -52.78 | -48.04 | -50.64 |
| ladder junction (V) | 0.053 | 0.137 | -0.038 | -0.031 | 0.207 |
| replica junction (V) | 0.109 | 0.190 | 0.028 | 0.025 | 0.262 |
| ripple (dB) | 0.53 | 0.64 | 0.58 | 0.60 | 0.50 |
| attenuation, 3 to 30 MHz (dB) | 39.97 | 39.73 | 40.14 | 39.74 | 39.88 |
| noise, .noise (uV rms) | 152.0 | 130.7 | 170.7 | 167.5 | 130.9 |
| supply current (mA) | 1.15 | 1.04 | 1.16 | 1.96 | 1.11 |
| start-up (us) | 1.41 | 1.68 | 1.39 | 2.03 | 1.84 |
| CPU time, user + system (s) | 342 | 348 | 356 | 393 | 500 |
| CMFB phase margin, least (deg) | 78.0 | 79.0 | 75.3 | 84.1 | 74.1 |
| cm_recover, worst from vcm (mV) | 2.57 | 2.88 | 2.81 | 3.84 | 3.05 |
| cm_recover, from static (mV) | 0.010 | 0.006 | 0.008 | 0.006 | 0.007 |
| cm_static, worst (mV) | 3.14 | 3.46 | 3.52 | 4.45 | 3.81 |

Every locked row holds at the five corners. THD improves by 3.7 to 8.5 dB
and meets the stretch row's -50 dB at four corners. hot_low misses it at
-48.04 dB, where the pair runs out of saturation margin from code 37 and
calibrates at code 55 (ota_pair_margin). The ladder junction at cold_high
falls from 0.235 to 0.207 V. The eighth OTA adds about 0.1 mA and 6% of noise.
The replica is unchanged, so its junction stays at 0.262 V at cold_high.

## 27. Linearity and dynamic range

The chip bench took a 600 mVpp tone at typical and cold_high and an 850 mVpp
tone at typical (`--tone-mvpp`, otherwise as Sec. 26, same tree), 2026-12-25
from 17:31.

| Figure | typical | cold_high |
|---|---|---|
| THD at 300 mVpp (dB) | -52.17 | -50.64 |
| THD at 600 mVpp (dB) | -44.01 | -42.76 |
| THD at 850 mVpp (dB) | -40.64 | not run |
| ladder junction at 600 mVpp (V) | 0.092 | 0.246 |
| swing at THD -40 dB (mVpp at the source) | 908 | 765 |
| output at THD -40 dB (mV rms) | 145.7 | 123.4 |
| output noise, .noise, 10 kHz to 1 MHz (uV rms) | 152.0 | 130.9 |
| dynamic range (dB) | 59.6 | 59.5 |
| power (mW) | 2.07 | 2.19 |
| figure of merit P / (N fc DR) (fJ) | 0.75 | 0.82 |

THD rises by 8.2 dB for each doubling from 300 to 600 mVpp and by 6.7 dB
per doubling above, less than the 12 dB of a cubic term alone. The swing at
THD -40 dB is interpolated between the 600 and 850 mVpp runs at typical and
extrapolated from the 300 and 600 mVpp runs at cold_high, where the ladder's
junction reaches the locked 0.25 V at about 600 mVpp first. The output at
that swing takes the tone's gain at its own amplitude. The dynamic range is
that output's power over the output noise's (N = 3 poles, fc = 1 MHz). Before
the split, THD at 600 mVpp was -34.3 dB at typical and -31.6 dB at cold_high
with a dynamic range of about 55 dB.

## 28. Operating ranges of ibias and vcm

The chip bench ran with ibias or vcm moved (`--ibias-ua`, `--vcm`) at the
corners that bind each, on the tree of Sec. 26, 2026-12-25 from 17:39. A
lower ibias raises the code, so hot_low binds its low end, and a higher one
lowers it, so fast_hot and cold_high bind its high end.

| Run | code (a / b) | cal_fail | cut-off error (%) | THD (dB) | ladder / replica junction (V) |
|---|---|---|---|---|---|
| ibias 9 uA, hot_low | 63 (63 / 63) | 1 | -1.71 | -48.05 | -0.032 / 0.025 |
| ibias 9.5 uA, hot_low | 59 (59 / 59) | 0 | -1.64 | -48.03 | -0.031 / 0.025 |
| ibias 11 uA, fast_hot | 16 (16 / 16) | 0 | +0.68 | -52.75 | -0.037 / 0.039 |
| ibias 11 uA, cold_high | 15 (15 / 15) | 0 | +0.61 | -50.63 | 0.207 / 0.269 |
| vcm 1.15 V, hot_low | 63 (63 / 63) | 1 | -15.55 | -48.22 | 0.002 / 0.055 |
| vcm 1.175 V, hot_low | 63 (63 / 63) | 1 | -7.10 | -47.72 | -0.007 / 0.047 |
| vcm 1.25 V, hot_low | 45 (45 / 45) | 0 | -3.28 | -49.80 | -0.062 / -0.003 |
| vcm 1.15 V, cold_high | 18 (18 / 18) | 0 | -1.02 | -50.55 | 0.214 / 0.270 |
| vcm 1.25 V, cold_high | 17 (17 / 17) | 0 | -0.56 | -50.74 | 0.198 / 0.255 |

Every locked row holds from 9.5 to 11 uA of ibias. At 9 uA hot_low needs a
code above 63, the search rails and cal_fail is asserted (the top Gm margin,
ota_top_margin). vcm holds from 1.2 to 1.25 V. Below 1.2 V at hot_low the
pair's gates sit lower, it leaves saturation at a lower code, and the search
runs to code 63 with cal_fail asserted (ota_pair_margin, vcm_low_hot_low). At
1.25 V hot_low calibrates at -3.28%, because the replica's Gm follows vcm
more than the ladder's. The replica junction exceeds the project's 0.25 V at
cold_high at every setting, as at nominal.

## 29. Offsets of the calibration's comparator and replica (make offsets)

benches/cal_offsets.sp holds the bias DAC at code 20 at typical (tt, 27 C,
1.8 V) and measures the two offsets that separate the passes, each on its own.
The replica is the calibrator's own (spice/calibrator.spice, extracted OTA).
Its offset is read in two ways. At DC, with the hold nodes shorted, it is the
output current with the reference straight and swapped (125 mV on each OTA),
referred to the 250 mV reference. In the transient, the clock runs and the hold
voltage is read at the end of phi2, 24 cycles at each of codes 20 and 21 with
the chopper low and high. The mean of the two chopper states at code 20 is the
offset on the hold node, and the change from code 20 to 21 is the hold
voltage's LSB. The comparator is a second strongarm instance, driven through
100 ohm per side onto 20 pF at the hold nodes' common mode. Its threshold is
found by 16 bisection steps within +-100 mV, after a high and after a low
decision.

The run was `make offsets SAMPLES=30` on the working tree on top of commit
b84cfbc. It runs `signoff sim signoff/filter.toml cal_offsets --corner typical
--samples 30` (bench cal_offsets, no row) and benches/cal_offsets.py. The
samples are signoff's seeds 1 to 30, with the kit's mismatch models. It started
at 17:42 and finished at 18:06 on 2026-12-25, eight at a time beside five chip
runs, and took 1418 s wall and 4120 s user. One run with nominal devices
(`make offsets SAMPLES=0`) took 111 s. It gives offsets below 0.02 mV and a
hold-voltage LSB of 3.67 mV.

The table gives the 30 samples' figures. Offsets in codes are divided by the
hold voltage's LSB, and the replica's DC offset by the reference times the
large-signal Gm step.

| Figure | mean | sd | worst (seed) |
|---|---|---|---|
| comparator offset (mV) | +0.09 | 3.85 | -11.35 (22) |
| replica offset at DC (mV) | -1.90 | 6.60 | -19.02 (22) |
| replica offset on the hold node, switched (mV) | -1.73 | 5.97 | -17.12 (22) |
| comparator offset (codes) | +0.02 | 1.06 | -3.19 (22) |
| replica offset at DC / switched (codes) | -0.48 / -0.49 | 1.66 / 1.66 | -4.79 / -4.80 (22) |
| code_a - code_b (codes) | +1.01 | 3.29 | +7.52 (11) |
| hold-voltage LSB (mV) | 3.66 | 0.10 | 3.83 (15) |
| DAC step at code 20 (%) | 1.60 | 0.03 | 1.66 (8) |

The replica's offset is the larger, 1.66 codes against 1.06, and holds 71% of
the spread's variance. Its DC and switched figures agree within 0.017 codes at
every seed, so the switched capacitors, choppers and hold ripple add nothing
measurable to it. The combined offset on the hold node is 7.1 mV rms (the two
taken as independent), against the 6 mV of R8. Its second-order residual,
1.5 (Vos / 250 mV)^2, is 0.12%. An earlier version of the deck, with a replica
of its own, drew 7.67 mV for the replica, 3.75 mV for the comparator and a
spread of 3.90 codes sd.

The replica's offset was also split by device group, with mismatch left on one
group of the OTA and switched off elsewhere (mult = 1e12), over the same 30
seeds at DC. The script was kept outside the project. The table gives the sd of
the replica's offset.

| Group of the OTA | sd (mV) |
|---|---|
| all | 6.60 |
| output mirrors (12/1, nfet_01v8_lvt) | 4.74 |
| common-mode loop (error amplifier and output sinks) | 4.47 |
| PMOS loads | 3.21 |
| input pair | 3.19 |
| follower sinks | 1.98 |
| followers | 1.15 |
| triode devices in the mirrors' sources | 0.63 |
| tail | 0.005 |

No group dominates. Halving the replica's offset would take about four times
the gate area in the mirrors, the common-mode loop, the loads and the pair, in
every OTA, since the replica is the drawn OTA. Chopping the replica's outputs in
step with its inputs would remove the offset within each pass without touching
the OTA. Neither was tried. A comparator without offset would narrow the
spread only from 3.93 to 3.32 codes sd, so the comparator was left as drawn.

cal_fail's threshold (MAX_SPREAD in rtl/sar.sv) is |mean| + 4.5 sd of
code_a - code_b plus one code for the quantisation of the two passes, rounded
up. The sd is the larger of the spread's own (3.29 codes) and the one that the
two offsets give as independent sources, 2 x hypot(1.06, 1.66) = 3.93 codes.
Over 30 samples the two offsets show a correlation of 0.33, which is chance for
separate devices. This gives 1.01 + 4.5 x 3.93 + 1 = 19.7, so MAX_SPREAD is
20 (it was 12). A stuck comparator drives both passes to the rails and is
flagged by the rail test whatever the threshold. make sar-tb gives
failures = 0 and make sar-reset gives unknown_outputs = 0. In sar_tb,
spread_at_limit now has a spread of 20 (not flagged) and spread_over_limit a
spread of 21 with code_a below code_b (flagged). large_negative_offset (spread
15) lies between the old and new thresholds and now expects cal_fail low.

The chip bench's passes differ by more than this bench predicts. Over the ten
CI seeds (Datasheet, Sec. 6), code_a - code_b has an sd of 6.7 codes
against 3.9 here, a ratio that chance gives with a probability of about
1.4% (F test, 9 and 29 degrees of freedom). The 30
seeds of Sec. 21 differ by at most 10 codes, which agrees with 3.9. The
threshold stands on this bench until the chip's own code_a and code_b over 30
seeds are recorded.

## 30. The model's replica balance, its ladder, and the yield with one DAC a chip

### 30.1 What the balance left out

The comparator reads the hold voltage at the strobe, so the search ends where
the replica's mean current over a period equals the charge that the switched
capacitors take from the hold nodes. The model bench balanced one OTA's DC
current, doubled, at vcm against the switched capacitors' conductance from
nodes held at vcm. Runs outside sign-off at hot_low (working tree on top of
b84cfbc, extracted OTA, decks built from the model bench's own) found the
parts below.

| Part | At hot_low, code 55 | Cause |
|---|---|---|
| input common mode of the two replica OTAs | -1.38% of the current | OTA a sits 62.5 mV above vcm at its inputs and OTA b 62.5 mV below. Their slopes of Gm against input common mode (1.0 to 1.5 per volt at codes 50 to 63) cancel and their bends (-3.4 to -3.7 per volt squared) add. The model had given both OTAs +62.5 mV, about +5.5% at code 44. |
| hold nodes' common mode | +0.59% | the replica's loop holds the hold nodes 3 to 4 mV above vcm, as it holds VL |
| output conductance on the mean hold voltage | -0.29% | the hold voltage ramps over each period, and its mean lies 9.9 mV above its value at the strobe |
| switched capacitors against the hold capacitor | -1.01% of G_sc | the hold nodes still ramp when phi2 ends, so C_sc takes less charge than from nodes held at vcm |

The calibrator's core (two replica OTAs, sc_resistor, C_h and its wire loads,
no comparator) was run as a transient at codes 52, 56 and 58. At the strobe
the hold voltage crosses zero between codes 55 and 56 (+0.22 mV at code 56).
Read 2 ns before the clock edge, as benches/calibrator_steps.py reads it,
the same transient crosses zero near code 57, because the hold voltage rises
about 0.4 mV/ns there, one code at hot_low. The hold nodes' common mode
averaged 3.0 to 3.4 mV above vcm over a period, with 87 mV peak to peak, and a
DC pair with its hold nodes free sat at 3.4 mV, so the ripple itself moves Gm
by less than 0.1%.

The model bench now measures the replica at both OTAs' drives, fits each
common-mode sensitivity as a parabola through steps of 30 mV either side of
vcm, takes the hold nodes at VL's static common mode, and runs a fourth deck.
In it the switched capacitors work against C_h, which a current source
charges at the reference's balance, and the deck gives the loaded G_sc and
the mean hold voltage above its value at the strobe. The pair's current from
the law, the cubic term and the input common mode lies within 0.2% of the
pair's own operating point at every code at hot_low.

### 30.2 The ladder's output conductance

With the balance fixed, the model's ladder still sat up to 1.82% above the
transistor AC of the filter at hot_low (code 63) and 1.6% at fs 85 C 1.62 V.
The error followed the nodes' common mode at every corner. The OTA's output
conductance, measured with its outputs held at vcm, follows the output common
mode steeply and bends within a few mV. At hot_low, code 55 it is 1.505,
1.593, 1.734 and 1.853 uS with the outputs at -3, 0, +3 and +5 mV from vcm,
while the input common mode leaves it unchanged and a gneg cell's
conductance moves by 0.04% over 5 mV either side. The nodes sit 3.3 mV above vcm there. The model bench now fits the
output conductance through steps of 4 mV either side of vcm at each
characterised code, and every ladder OTA takes it at its output node's common
mode. The model's cut-off then agrees with the transistor AC within 0.31% at
every code compared, at the five corners and at the 12 crossings where the
bench ran to the end (hot_low from +1.82% to within 0.16%; sf -40 C 1.62 V at code 63, +2.61% in
Sec. 18 on commit 87021cd and +0.47% on this working tree before the change,
now -0.05%).

### 30.3 Model against the chip bench at the five corners

python3 benches/model.py at each corner's settings, working tree on top of
b84cfbc (split input stage, extracted OTA), 2026-12-25 at about 18:00. The
chip bench's figures are python3 benches/chip.py on the same working tree.
Before the change the model balanced at 20.93 at typical and at 44.29 at
hot_low (-5.15% at the balance there).

The table gives the model's balance, the code its own search reaches and the
cut-off there, beside the chip bench's.

| Corner | model: balance, code, cut-off | chip bench: code (a, b), cut-off | difference |
|---|---|---|---|
| typical | 21.23, 21, -0.21% | 21 (21, 21), -0.21% | +0.00% |
| slow_cold | 20.95, 20, -1.74% | 20 (20, 20), -1.69% | -0.05% |
| fast_hot | 19.30, 19, +0.00% | 19 (20, 18), -0.02% | +0.02% |
| hot_low | 55.32, 55, -1.80% | 55 (55, 55), -1.68% | -0.12% |
| cold_high | 18.33, 18, +0.01% | 18 (18, 18), +0.02% | -0.01% |

signoff sim signoff/filter.toml model --corner hot_low --samples 0 gave
model_fc_balance_error_pct -1.72% (row model_cutoff met) and fc_agree_pct
from -0.14 to +0.16%.

### 30.4 At the crossings

python3 benches/model.py at each crossing of benches/samples.py, same working
tree, three at a time, 2026-12-25 from about 17:55. The chip bench's figures
come from make crossings on the same working tree (build/crossings, finished
by 18:40 except fs -40 C 1.98 V, for which Sec. 20's figure on commit 4cebd7b,
before the split input stage, is given in brackets).

The table gives the model's balance, its code and the cut-off there, beside
the chip bench's code and cut-off.

| Crossing | model: balance, code, cut-off | chip bench: code (a, b), cut-off | difference |
|---|---|---|---|
| ss 85 C 1.62 V, high MIM | 39.71, 39, -1.81% | 39 (39, 39), -1.76% | -0.05% |
| ff -40 C 1.98 V, low MIM | 6.84, 6, -1.24% | 6 (6, 6), -1.34% | +0.10% |
| ff 85 C 1.62 V, low MIM | 21.12, 21, -2.13% | 21 (21, 21), -2.12% | -0.01% |
| fs -40 C 1.62 V, typical MIM | 16.32, 16, -1.17% | 16 (16, 16), -1.28% | +0.11% |
| fs -40 C 1.98 V, typical MIM | 13.99, 13, -1.10% | [13 (13, 13), -0.77%] | [-0.33%] |
| fs 85 C 1.62 V, typical MIM | 35.83, 35, -1.75% | 36 (36, 36), -0.94% | -0.81% |
| fs 85 C 1.98 V, typical MIM | 33.26, 33, +1.82% | 33 (33, 33), +1.77% | +0.05% |
| sf -40 C 1.62 V, typical MIM | 14.27, 14, -1.41% | 14 (14, 14), -1.47% | +0.06% |
| sf -40 C 1.98 V, typical MIM | 11.94, 11, -1.34% | 11 (11, 11), -1.16% | -0.18% |
| sf 85 C 1.62 V, typical MIM | 29.12, 29, -2.16% | 29 (29, 29), -2.15% | -0.01% |
| sf 85 C 1.98 V, typical MIM | 26.66, 26, -0.10% | 27 (27, 27), +1.21% | -1.31% |
| ss -40 C 1.62 V, low MIM | 8.30, 8, -0.25% | 8 (8, 8), -0.24% | -0.01% |
| ff 85 C 1.98 V, high MIM | 37.79, 37, +0.70% | 37 (38, 36), +0.70% | +0.00% |

The model's code is the chip's at 11 of the 13 crossings, and the cut-off
agrees within 0.18% at those run on the working tree. Two crossings end one
code apart.

- fs 85 C 1.62 V: the chip's hold voltage at the strobe is -0.37 mV at code
  36 and +1.61 mV at code 37, a crossing near 36.2, where the model puts
  35.83. The model's balance is 0.36 of a code low there, and the cut-off
  0.81% low.
- sf 85 C 1.98 V: the calibrator's core alone (replica, sc_resistor, C_h,
  no comparator), run as a transient at codes 26 and 27, crosses zero at
  26.65, as the model does (26.66). The chip's hold voltage at the strobe is
  +0.85 mV at code 27 in pass A and -0.81 mV in pass B, so the replica is
  above the switched capacitors there, yet both passes kept code 27. In each
  pass the comparator repeated its decision of the trial before (code 26)
  against 0.8 mV of the other sign, which points to the comparator's memory
  (design review M7) rather than to the balance.

The model bench stops at ff -40 C 1.98 V, low MIM, as in Sec. 18, because
the transistor AC at code 63 has its cut-off above the 2 MHz that the
measurement searches. Its row above was fitted by the bench's own decks
without that AC.

### 30.5 Yield with one DAC a chip (make yield)

python3 benches/cutoff_yield.py --draws 200 --samples 30 (as make yield),
same working tree, 2026-12-25 at about 18:12, 85 s wall. The OTA bench's 30
samples give Gm at code 20 a spread of 1.821% with the OTA's own DAC. The
lone-OTA bench's 30 samples, biased from an ideal current through copies of
the DAC's output diodes, give 0.930%, so the DAC's unit cells add 1.566%. The
offset spread is 8.08 mV and a C1-sized capacitor's 0.0087%. Each draw takes
the DAC's error once, for the replica and the ladder alike, and each OTA's
local error beside it. The copied diodes draw their own mismatch, so the
local part is taken a little large.

The table sets the model's draws beside the transistors' 30 seeds.

| Run | draws | within 4% | within 2% | mean / sd / rms / worst (%) | at the reset code: sd (%) | codes |
|---|---|---|---|---|---|---|
| model, one DAC a chip | 200 | 100% | 93.0% | +0.12 / 1.05 / 1.05 / +3.92 | 1.94 | 18 to 25 |
| model, each OTA its own DAC, same spreads | 200 | 96.0% | 72.5% | +0.13 / 1.85 / 1.85 / +5.35 | 1.22 | 19 to 24 |
| transistors, Sec. 21 (commit 4cebd7b) | 30 | 30 of 30 | 29 of 30 | -0.08 / 0.83 / 0.82 / -2.03 | 1.49 | 19 to 24 |

With the DAC drawn once a chip, the calibration removes its part, the
calibrated spread falls from 1.85 to 1.05% and the spread at the reset code
rises from 1.22 to 1.94%, both toward the transistors' 0.83 and 1.49%. The
model stays the more pessimistic of the two.

## 31. Junction, pair margin, top Gm and DAC step on the split input stage

Rows replica_junction, junction_020, ota_pair_margin, ota_top_margin and
dac_lsb were tried again on the working tree on top of b84cfbc (input stage
split into xa1a and xa1b), schematic OTA. Each attempt changed copies of
xschem/ota.sch and xschem/bias_dac.sch made outside the repository, with the
ad, as, pd and ps of every changed device set for its new width. The OTA
bench is benches/ota.sp and benches/ota_margin.sp through scripts/run_deck.sh,
each with a print of its per-code vectors added (copies in build/, not
committed), at the five locked corners and at ff, -40 C, 1.98 V. The chip
bench is `python3 benches/chip.py` with make sim's settings for each corner,
with build/pex removed so that the OTA is its schematic, and the kept OTA was
run the same way on an unchanged copy. Every run was made on 2026-12-25
between 17:23 and 18:45.

### 31.1 Where the pair's headroom goes

At hot_low, code 63, inputs at vcm, the pair's drain sits at 0.687 V, made of
0.549 V on the mirror diode (MD1) and 0.138 V across its two vcm-gated
triodes (MR1A, MR1B). The pair runs in strong inversion there (|Vth|
0.226 V, Vdsat 0.407 V), so its Vdsat follows its overdrive, and its margin
is about its gate voltage plus |Vth| less the drain voltage, whatever the
pair's width. A
wider pair lowers the tail and so the junction but leaves the margin as it
was. The triodes are the lever for the margin. Their resistance was halved
at the same gate area (W/L 3/2.5 to 4.2/1.75) on MR and MC alike, so that the
mirror stays balanced and the sense nodes carry the same gate capacitance.

### 31.2 Attempts on the OTA bench

Each attempt changed the sizes listed below. The reference mirror (Mref) and
the DAC's base (Mfixed) are counted in half units, as in Sec. 7.

| Attempt | change from the kept OTA and DAC |
|---|---|
| 1 | MR, MC 6/2.5 (twice the gate area) |
| 2 | MR, MC 4.2/1.75 |
| 3 | 2, pair 28/2 |
| 4 | 2, pair 40/2 |
| 5 | 2, follower sinks 6/2 |
| 6 | MR, MC 5.2/1.45, follower sinks 6/2 |
| 7 | 2, pair 40/2, tail 84/2, loads 52.5/2 |
| 8 | 2, pair 28/2, tail 104/2, loads 65/2 |
| 9 | 8, follower sinks 6/2 |
| 10 | 7, Mref 51 |
| 11 | 9, Mref 51 |
| 12 | 9, Mref 51, Mfixed 46 (base 23 units) |
| 13 | 9, Mref 52, Mfixed 48 (base 24 units) |
| 14 | 13, mirrors MD, MO 72/1.5 |
| 15 | 13, mirrors MD, MO 56/1.17 |

The OTA bench gave the figures below. The forward bias is the pair's tail
over its lower well at cold_high, at code 32 and the largest over codes 0 to
63. The margin is the least Vsd - Vdsat of the pair at hot_low with 0 and
±125 mV of input, followed by the highest code up to which every code keeps
50 mV. The large-signal ratio is Gm at 250 mV over small-signal Gm at code 20.

| Attempt | forward bias, cold_high, code 32 / largest (mV) | margin, hot_low, code 55 / 60 (mV); 50 mV up to code | Gm at code 63, hot_low (uS) | Gm at code 0 / 20 / 63, typical (uS) | large-signal ratio, typical / ff -40 C 1.98 V | DC gain, typical (dB) | least Gm step, six corners (%) |
|---|---|---|---|---|---|---|---|
| kept | 248 / 284 | -20 / -38; 37 | 46.9 | 25.6 / 39.5 / 61.2 | 0.945 / 0.931 | 30.6 | 0.13 |
| 1 | 248 / 283 | 75 / 63; 63 | 53.1 | 26.6 / 40.6 / 62.7 | 0.945 / 0.931 | 28.5 | 0.62 |
| 2 | 248 / 283 | 72 / 60; 63 | 53.0 | 26.5 / 40.6 / 62.6 | 0.945 / 0.931 | 28.6 | 0.61 |
| 3 | 217 / 245 | 68 / 56; 62 | 60.0 | 29.6 / 45.9 / 71.3 | 0.928 / 0.909 | 29.6 | 0.59 |
| 4 | 188 / 210 | 64 / 52; 60 | 68.6 | 32.8 / 52.1 / 81.7 | 0.903 / 0.877 | 30.7 | 0.58 |
| 5 | 231 / 264 | 48 / 36; 54 | 52.2 | 26.7 / 40.8 / 62.7 | 0.945 / 0.930 | 28.6 | 0.55 |
| 6 | 231 / 264 | 76 / 65; 63 | 53.7 | 27.2 / 41.4 / 63.5 | 0.945 / 0.930 | 27.8 | 0.61 |
| 7 | 158 / 175 | 114 / 104; 63 | 54.7 | 24.8 / 40.2 / 63.7 | 0.867 / 0.830 | 30.3 | 0.67 |
| 8 | 199 / 224 | 95 / 84; 63 | 53.8 | 26.0 / 40.7 / 63.2 | 0.914 / 0.892 | 29.4 | 0.63 |
| 9 | 182 / 205 | 71 / 59; 63 | 53.2 | 26.1 / 40.9 / 63.4 | 0.913 / 0.890 | 29.5 | 0.57 |
| 10 | 153 / 169 | 139 / 130; 63 | 49.8 | 22.0 / 36.0 / 57.5 | 0.851 / 0.809 | 30.1 | 0.70 |
| 11 | 176 / 196 | 98 / 88; 63 | 49.0 | 23.4 / 36.9 / 57.4 | 0.901 / 0.874 | 29.3 | 0.63 |
| 12 | 179 / 198 | 90 / 80; 63 | 50.2 | 26.5 / 39.2 / 59.1 | 0.908 / 0.884 | 29.4 | 0.59 |
| 13 | 179 / 198 | 91 / 81; 63 | 50.0 | 26.9 / 39.3 / 58.8 | 0.909 / 0.884 | 29.4 | 0.59 |
| 14 | 179 / 198 | 109 / 99; 63 | 50.3 | 26.7 / 39.1 / 58.7 | 0.908 / 0.884 | 30.2 | 0.61 |
| 15 | 179 / 198 | 99 / 89; 63 | 50.1 | 26.8 / 39.2 / 58.8 | 0.908 / 0.884 | 29.7 | 0.60 |

Attempts 1 and 2 meet the pair margin (50 mV up to code 63) and the top Gm
(53.0 uS, 20% over 44.0 uS), and leave the junction, the large-signal ratio
and the DAC step as they were. Their DC gain falls by 2 dB, because the
output device's degeneration is halved with its mirror's. The follower sinks
(attempt 5) take 17 mV off the junction and about as much off the margin, as
in Sec. 11, and attempt 6 wins that margin back with shorter triodes at a
further 0.8 dB of DC gain. A wider pair at the same current (attempts 3
and 4) lowers the junction but raises Gm by 16 and 28%, which would move
every corner's calibrated code down and raise the DAC step there. Attempts 7 to 9 hold Gm
near its kept value with a smaller tail and loads. The loads stay at 0.625
of the tail, so that the common-mode sinks carry the same share.

### 31.3 DAC step

With the top Gm freed by the triodes, the whole DAC current can come down, so
that every corner calibrates at a higher current in units and a smaller
relative step. Attempts 10 to 13 raise the reference mirror to do so, and
attempts 12 and 13 also raise the base, which keeps the top current and with
it the top Gm at hot_low. The estimate below takes as each corner's code the
one at which the attempt's Gm reaches the kept OTA's Gm at the kept OTA's
calibrated code on the chip bench (Sec. 31.4), and gives the step there. At
the crossing it gives the spare, which is Gm at that code over Gm at code 0.

| Attempt | typical | slow_cold | fast_hot | hot_low | cold_high | ff -40 C 1.98 V, spare |
|---|---|---|---|---|---|---|
| 10 | code 25.9, 1.46% | code 25.6, 1.48% | code 23.3, 1.50% | code 50.2, 0.85% | code 23.2, 1.54% | code 10.0, 33% |
| 11 | code 24.5, 1.40% | code 24.1, 1.41% | code 22.2, 1.45% | code 51.3, 0.77% | code 21.6, 1.50% | code 8.7, 27% |
| 12 | code 20.5, 1.40% | code 20.1, 1.41% | code 18.2, 1.45% | code 47.3, 0.77% | code 17.6, 1.50% | code 4.7, 12% |
| 13 | code 20.4, 1.37% | code 19.9, 1.41% | code 18.0, 1.41% | code 47.6, 0.76% | code 17.4, 1.47% | code 4.3, 11% |
| 15 | code 20.5, 1.37% | code 20.1, 1.38% | code 18.2, 1.42% | code 47.5, 0.77% | code 17.6, 1.47% | code 4.4, 11% |

Attempt 10 misses the step at cold_high. Attempts 10 and 11 lower the top Gm
at hot_low to 49.8 and 49.0 uS, or about 48.8 and 48.0 uS once the
extraction takes its 2% (45.9 against 46.9 uS on the kept OTA), against
48.4 uS. Attempts 12 and 13 keep 50.2 and 50.0 uS (about 49.0 uS extracted)
and a spare of 11 to 12% at the crossing, against about 10% asked in Sec. 7.

### 31.4 Attempts 13 to 15 on the chip bench

Attempt 13 meets the four rows on the OTA bench and was run through the chip
bench at the five corners and the crossing ff, -40 C, 1.98 V, low MIM. It
moved the calibrated cut-off down by 1.0 to 1.8% at three corners, with the
OTA's lower DC gain (29.4 against 30.6 dB at typical). Attempt 14 lengthened the mirrors to win the gain back, but
its Gm phase at 1 MHz grew from -1.48 to -2.29 degrees at typical and the
cut-off rose to +2.78% at hot_low and +4.66% at slow_cold, outside the locked
4%, so only those two corners were run. Attempt 15 takes about a third of
that step (phase -1.71 degrees) and was run at all six.

The figures of the rows in question are given below. The step is read from
the OTA bench at the code the chip bench calibrated at.

| Figure | OTA | typical | slow_cold | fast_hot | hot_low | cold_high | ff -40 C 1.98 V |
|---|---|---|---|---|---|---|---|
| code | kept | 20 | 20 | 18 | 50 | 18 | 6 |
| code | 13 | 21 | 21 | 18 | 47 | 18 | 5 |
| code | 15 | 22 | 21 | 19 | 46 | 18 | 5 |
| DAC step at that code (%) | kept | 1.52 | 1.50 | 1.58 | 0.47 | 1.57 | 2.32 |
| DAC step at that code (%) | 13 | 1.34 | 1.34 | 1.41 | 0.76 | 1.43 | 2.08 |
| DAC step at that code (%) | 15 | 1.31 | 1.34 | 1.38 | 0.78 | 1.44 | 2.09 |
| replica junction (V) | kept | 0.103 | 0.189 | 0.018 | -0.005 | 0.265 | 0.098 |
| replica junction (V) | 13 | 0.018 | 0.120 | -0.079 | -0.131 | 0.195 | 0.022 |
| replica junction (V) | 15 | 0.018 | 0.120 | -0.079 | -0.132 | 0.195 | 0.022 |
| ladder junction (V) | kept | 0.046 | 0.138 | -0.048 | -0.062 | 0.211 | 0.018 |
| ladder junction (V) | 13 | -0.027 | 0.077 | -0.131 | -0.179 | 0.151 | -0.038 |
| ladder junction (V) | 15 | -0.026 | 0.077 | -0.130 | -0.180 | 0.151 | -0.038 |
| THD (dB) | kept | -52.29 | -51.34 | -52.99 | -48.15 | -50.63 | -50.68 |
| THD (dB) | 13 | -52.01 | -50.49 | -53.05 | -51.36 | -50.06 | -49.38 |
| THD (dB) | 15 | -52.01 | -50.48 | -53.02 | -51.57 | -50.05 | -49.38 |

The other figures of the same runs follow.

| Figure | OTA | typical | slow_cold | fast_hot | hot_low | cold_high | ff -40 C 1.98 V |
|---|---|---|---|---|---|---|---|
| cut-off error (%) | kept | -0.74 | -2.10 | +0.79 | -0.64 | -0.52 | -0.50 |
| cut-off error (%) | 13 | -1.74 | -2.05 | -0.98 | -2.32 | -1.09 | +0.30 |
| cut-off error (%) | 15 | +1.33 | -0.21 | +2.11 | -0.94 | +0.61 | +2.02 |
| ripple (dB) | kept | 0.565 | 0.657 | 0.534 | 0.538 | 0.538 | 0.543 |
| ripple (dB) | 13 | 0.643 | 0.641 | 0.592 | 0.653 | 0.576 | 0.475 |
| ripple (dB) | 15 | 0.456 | 0.516 | 0.562 | 0.570 | 0.465 | 0.517 |
| attenuation (dB) | kept | 39.95 | 39.72 | 40.09 | 39.72 | 39.85 | 39.94 |
| attenuation (dB) | 13 | 39.88 | 39.69 | 40.00 | 39.66 | 39.79 | 39.93 |
| attenuation (dB) | 15 | 39.81 | 39.63 | 39.92 | 39.61 | 39.74 | 39.83 |
| supply current (mA) | kept | 1.13 | 1.06 | 1.12 | 1.85 | 1.11 | 0.79 |
| supply current (mA) | 13 | 1.06 | 1.00 | 1.02 | 1.54 | 1.02 | 0.74 |
| supply current (mA) | 15 | 1.08 | 1.00 | 1.04 | 1.52 | 1.02 | 0.74 |
| noise (uV rms) | kept | 152.1 | 130.1 | 170.8 | 163.7 | 132.4 | 132.4 |
| noise (uV rms) | 13 | 135.6 | 113.5 | 154.6 | 143.7 | 115.7 | 118.2 |
| noise (uV rms) | 15 | 136.4 | 114.7 | 155.5 | 145.1 | 117.0 | 119.6 |

Attempts 13 and 15 meet the rows in question at every corner on the
schematic. The replica's forward bias at cold_high falls from 0.265 to
0.195 V and the ladder's from 0.211 to 0.151 V, inside the 0.20 V of
junction_020 at every corner, and every calibrated code has a step of at most
1.44%. THD moves by 1.3 dB or less from the kept OTA at every corner but
hot_low, where it improves by 3.2 to 3.4 dB because the pair no longer leaves
saturation over the tone. It stays at least 9.3 dB inside the locked -40 dB,
and within the stretch row's -50 dB at the five corners (-50.05 dB at
cold_high), where the kept OTA misses it at hot_low. The supply current at
typical falls to 1.06 and 1.08 mA.

The cut-off follows the OTA's gain and phase. Attempt 13 moves it down by 1.0
to 1.8% at typical, fast_hot and hot_low, and misses the stretch row's 2% at
hot_low (-2.32%) and slow_cold (-2.05%, where the kept OTA gives -2.10%).
Attempt 15 moves it by -0.3 to +2.5% against the kept OTA and misses the
stretch row at fast_hot (+2.11%). The spread over the six runs is 2.62% for
attempt 13, 3.05% for attempt 15 and 2.89% for the kept OTA, so either would
fit the 2% of the stretch row after a common shift of the ladder capacitors,
which was not tried. The locked 4% holds in both.

The common-mode benches (benches/cmfb.sp, cm_static.sp and cm_recover.sp
through scripts/run_deck.sh) gave the following at the five corners.

| Figure | OTA | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|---|
| least phase margin (deg) | kept | 74.8 | 75.6 | 72.4 | 81.0 | 71.4 |
| least phase margin (deg) | 13 | 66.5 | 66.4 | 64.2 | 73.5 | 61.1 |
| least phase margin (deg) | 15 | 66.2 | 66.1 | 64.0 | 73.3 | 60.9 |
| static_cm_mv | kept | 2.99 | 3.07 | 2.96 | 4.29 | 3.51 |
| static_cm_mv | 13 | 3.73 | 3.81 | 4.08 | 3.02 | 4.93 |
| static_cm_mv | 15 | 3.58 | 3.62 | 3.94 | 2.90 | 4.67 |
| worst_cm_mv | kept | 2.46 | 2.52 | 2.35 | 3.73 | 2.81 |
| worst_cm_mv | 13 | 2.94 | 2.87 | 3.31 | 2.22 | 3.95 |
| worst_cm_mv | 15 | 2.83 | 2.73 | 3.21 | 2.12 | 3.77 |
| recover_mv | kept | 0.009 | 0.008 | 0.016 | 0.010 | 0.012 |
| recover_mv | 13 | 0.005 | 0.003 | 0.012 | 0.008 | 0.009 |
| recover_mv | 15 | 0.005 | 0.003 | 0.011 | 0.007 | 0.006 |

Attempts 13 and 15 lower the least phase margin by 7.5 to 10.5 degrees, to
61.1 and 60.9 degrees at cold_high, and raise the static common mode by at
most 1.4 mV. Every common-mode row holds.

### 31.5 Layout

Adopting attempt 15 changes these devices of layout/ota.tcl, with the finger
counts kept:

| Device | kept w / l (um) | attempt 15 w / l (um) | finger width (um) |
|---|---|---|---|
| MT | 128 / 2 | 104 / 2 | 13 |
| ML1, ML2 | 80 / 2 | 65 / 2 | 16.25 |
| MP1, MP2 | 20 / 2 | 28 / 2 | 7 |
| MS1, MS2 | 4 / 2 | 6 / 2 | 1.5 |
| MD1, MD2, MO1, MO2 | 48 / 1 | 56 / 1.17 | 14 |
| MR1A to MR2B, MC1A to MC2B | 3 / 2.5 | 4.2 / 1.75 | 2.1 |

The DAC has no layout of its own. Its schematic takes Mref at 52 and Mfixed
at 48 half units (43 and 38 kept). The rows of the load and tail, the pair,
the sinks, the mirrors and both triode rows are redrawn. The extraction then
has to be run through the chip bench again, because the cut-off follows the
OTA's gain and phase (Sec. 31.4).

### 31.6 Not run

Nothing here was run on the extracted OTA, so the codes there may differ by
a few (the extracted runs of the same tree calibrate hot_low at code 55
against 50 on the schematic). Not run on attempts 13 to 15: the mismatch
seeds of fc_error_mismatch and cm_static_mismatch, the other 12 crossings,
benches/cal_offsets.sp, the model bench and sign-off. The shorter triodes
(1.75 against 2.5 um at nearly the same area) and mirrors may change the
mirror's mismatch, which only the mismatch run can tell.

### 31.5 Attempt 13 kept, on the extraction

Attempt 13 was kept, because it meets the four rows with the fewest changed
devices and keeps the mirrors' phase. layout/ota.tcl was redrawn with its
sizes, which made the pair wells 17.39 x 7.36 um (127.99 um2, 49.50 um), and
every ps2nw instance of a pair well and the model's well follow. The MR and
MC rows became narrower than the vss columns at x = 10.5 um, so their rails
no longer reached them and the rows' sources met vss only through the
substrate. Sign-off's LVS caught it, the chip bench's operating point was
singular on the floating rail stub, and the row procedure now stretches a
rail to its columns (doc/notes/rail_short_of_column.md). `signoff run
signoff/ota.toml` then ended SIGNOFF PASS ota, with the layout fault still
caught.

The chip bench ran at the five corners on the extraction (make sim's
settings, 2026-12-25 from 18:49, five at once), and the common-mode decks
through `signoff sim signoff/filter.toml BENCH --corner X --samples 0`.

| Figure | typical | slow_cold | fast_hot | hot_low | cold_high |
|---|---|---|---|---|---|
| code (a / b) | 20 (20 / 20) | 20 (20 / 20) | 16 (15 / 17) | 44 (44 / 44) | 17 (17 / 17) |
| cut-off error (%) | -0.47 | -0.60 | -1.20 | -2.09 | +0.02 |
| cut-off error at code 20 (%) | -0.47 | -0.60 | +4.55 | -23.18 | +4.30 |
| THD (dB) | -52.25 | -50.74 | -53.31 | -51.74 | -50.27 |
| ladder / replica junction (V) | -0.020 / 0.028 | 0.087 / 0.134 | -0.127 / -0.073 | -0.173 / -0.121 | 0.158 / 0.204 |
| ripple (dB) | 0.54 | 0.54 | 0.69 | 0.65 | 0.50 |
| attenuation, 3 to 30 MHz (dB) | 39.89 | 39.69 | 40.03 | 39.68 | 39.80 |
| noise, .noise (uV rms) | 134.3 | 113.0 | 153.5 | 142.6 | 114.6 |
| supply current (mA) | 1.01 | 0.94 | 0.98 | 1.45 | 0.98 |
| CPU time, user + system (s) | 260 | 251 | 267 | 258 | 349 |
| CMFB phase margin, least (deg) | 69.0 | 69.5 | 66.8 | 76.1 | 64.0 |
| cm_recover, worst from vcm / from static (mV) | 3.46 / 0.008 | 3.21 / 0.010 | 4.02 / 0.009 | 2.74 / 0.005 | 4.56 / 0.010 |
| cm_static, worst (mV) | 4.34 | 4.32 | 4.86 | 3.62 | 5.81 |

Every locked row holds at the five corners, and THD meets the stretch row's
-50 dB at all five. The replica's junction at cold_high is 0.204 V, inside
the project's 0.25 V and 4 mV over the 0.20 V aimed. The cut-off at hot_low,
-2.09%, misses the stretch row's 2%. The supply current at typical fell to
1.01 mA and the noise by 12%.

The sizes in the table of Sec. 11 no longer match the schematic they were
taken from: before this section the loads were 80/2, not 68.6/2.

## 32. The model's calibrated cut-off against the chip bench's

The model bench (python3 benches/model.py at each corner's and crossing's
settings, 2026-12-25 from 18:52, three at once) and the chip bench ran on
commit 2a5f45b with the extracted OTA. The chip's figures at the five corners
are those of Sec. 31.5 and at the crossings those of Sec. 33. Each side's
code is the one its own search reaches, and the model's cut-off is its
ladder's at that code.

| Conditions | chip code | chip cut-off (%) | model code | model cut-off (%) | model - chip (%) |
|---|---|---|---|---|---|
| typical | 20 | -0.47 | 20 | -0.54 | -0.07 |
| slow_cold | 20 | -0.60 | 20 | -0.66 | -0.06 |
| fast_hot | 16 | -1.20 | 16 | -1.16 | +0.05 |
| hot_low | 44 | -2.09 | 43 | -2.89 | -0.79 |
| cold_high | 17 | +0.02 | 17 | +0.03 | +0.02 |
| ss_85c_1v62_capHigh | 39 | -3.00 | 39 | -3.02 | -0.02 |
| ff_m40c_1v98_capLow | 3 | +0.12 | 3 | +0.32 | +0.20 |
| ff_85c_1v62_capLow | 19 | -1.45 | 18 | -2.79 | -1.35 |
| fs_m40c_1v62_capTypical | 13 | -1.04 | 13 | -1.06 | -0.02 |
| fs_m40c_1v98_capTypical | 11 | +0.76 | 11 | +0.64 | -0.12 |
| fs_85c_1v62_capTypical | 31 | -2.10 | 31 | -2.14 | -0.04 |
| fs_85c_1v98_capTypical | 28 | -0.56 | 28 | -0.57 | -0.01 |
| sf_m40c_1v62_capTypical | 13 | -0.18 | 13 | -0.14 | +0.04 |
| sf_m40c_1v98_capTypical | 10 | +0.36 | 10 | +0.22 | -0.14 |
| sf_85c_1v62_capTypical | 28 | -2.77 | 28 | -2.79 | -0.02 |
| sf_85c_1v98_capTypical | 26 | -0.09 | 26 | -0.07 | +0.02 |
| ss_m40c_1v62_capLow | 6 | +0.06 | 6 | +0.24 | +0.17 |
| ff_85c_1v98_capHigh | 35 | -1.89 | 37 | +0.09 | +1.98 |

The model's calibrated cut-off lies within 1% of the chip bench's at the five
corners and at 11 of the 13 crossings, and within 0.25% at 14 of the 18. It
misses at the two ff 85 C crossings: at 1.62 V with low MIM the model ends one
code below the chip (-1.35%) and at 1.98 V with high MIM two codes above it
(+1.98%). At hot_low the model ends one code low (-0.79%). The model's
fixed-code cut-off agrees with a transistor AC of the filter within 0.29% at
every code compared, at every one of the 18 conditions, the sf -40 C 1.62 V
crossing at code 63 included (model_agreement_crossing). The remaining
misses lie in the search, not the ladder. Their cause was not run down; on
the circuit before Sec. 31 the one crossing that ended a code apart was traced
to the comparator repeating its previous decision (Sec. 30), which the model
does not hold.

## 33. The final circuit: crossings, 30 seeds, ranges, linearity and yield

Every run below is on commit 2a5f45b with the extracted OTA, 2026-12-25
from 18:56, with the crossings (four at once), the 30 seeds (eight at a time)
and the other chip runs (two at a time) sharing the machine.

### 33.1 Crossings (make crossings)

`benches/samples.py crossings`, run as four `--only` groups at once, took
the chip bench, cm_recover and cm_static at each crossing.

| Crossing | code (a / b) | cut-off error (%) | ripple (dB) | attenuation (dB) | THD (dB) | ladder / replica junction (V) | noise (uV rms) | cm_recover from vcm / from static (mV) | cm_static (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_85c_1v62_capHigh | 39 (39 / 39) | -3.00 | 0.75 | 39.70 | -53.65 | -0.001 / 0.045 | 144.8 | 2.77 / 0.004 | 3.66 |
| ff_m40c_1v98_capLow | 3 (3 / 3) | +0.12 | 0.54 | 39.93 | -49.53 | -0.033 / 0.030 | 117.8 | 4.36 / 0.014 | 5.65 |
| ff_85c_1v62_capLow | 19 (18 / 19) | -1.45 | 0.63 | 39.92 | -52.82 | -0.128 / -0.078 | 150.2 | 4.37 / 0.006 | 5.30 |
| fs_m40c_1v62_capTypical | 13 (13 / 13) | -1.04 | 0.59 | 39.73 | -50.71 | -0.101 / -0.049 | 113.0 | 3.17 / 0.008 | 4.35 |
| fs_m40c_1v98_capTypical | 11 (11 / 11) | +0.76 | 0.44 | 39.78 | -51.07 | -0.098 / -0.043 | 113.9 | 2.78 / 0.009 | 3.78 |
| fs_85c_1v62_capTypical | 31 (31 / 31) | -2.10 | 0.68 | 39.77 | -52.58 | -0.187 / -0.136 | 146.2 | 2.74 / 0.005 | 3.62 |
| fs_85c_1v98_capTypical | 28 (28 / 28) | -0.56 | 0.56 | 39.91 | -53.17 | -0.185 / -0.135 | 149.3 | 2.45 / 0.008 | 3.25 |
| sf_m40c_1v62_capTypical | 13 (12 / 13) | -0.18 | 0.51 | 39.85 | -49.50 | 0.150 / 0.197 | 116.3 | 4.96 / 0.011 | 6.38 |
| sf_m40c_1v98_capTypical | 10 (10 / 10) | +0.36 | 0.47 | 39.89 | -49.84 | 0.152 / 0.203 | 117.4 | 4.56 / 0.012 | 5.81 |
| sf_85c_1v62_capTypical | 28 (28 / 28) | -2.77 | 0.75 | 39.85 | -52.94 | 0.057 / 0.103 | 149.4 | 4.48 / 0.005 | 5.40 |
| sf_85c_1v98_capTypical | 26 (26 / 25) | -0.09 | 0.51 | 39.98 | -53.52 | 0.060 / 0.106 | 151.2 | 4.18 / 0.011 | 5.05 |
| ss_m40c_1v62_capLow | 6 (6 / 6) | +0.06 | 0.53 | 39.88 | -49.54 | 0.074 / 0.129 | 119.4 | 3.26 / 0.013 | 4.38 |
| ff_85c_1v98_capHigh | 35 (35 / 35) | -1.89 | 0.67 | 39.89 | -53.14 | -0.105 / -0.058 | 145.6 | 4.03 / 0.009 | 4.86 |

All 13 crossings calibrate and meet every locked row. The cut-off lies from
-3.00 to +0.76%, THD at -49.50 dB or below, the ladder's junction within
0.152 V and the replica's within 0.203 V. From either rail the common mode
comes back within 4.96 mV of vcm and 0.014 mV of its static value, and the
static common mode lies within 6.38 mV of vcm. The DAC step at the ff -40 C
1.98 V crossing's code 3 is about 2% (Sec. 7).

### 33.2 Mismatch over 30 seeds (make mismatch SAMPLES=30)

`make mismatch SAMPLES=30` ran signoff's seeds 1 to 30 at typical in 2663 s
wall and 12227 + 92 s of CPU time. All 30 calibrate within 4%.

| Figure | value |
|---|---|
| calibrated cut-off error, mean / sd / worst (%) | -0.94 / 1.15 / +3.06 (seed 7) |
| uncalibrated (code 20) cut-off error, mean / sd / worst (%) | -0.48 / 1.65 / -4.16 (seed 17) |
| the same circuit without mismatch, calibrated (%) | -0.47 |
| code_a - code_b, mean / sd / largest (codes) | +0.60 / 5.32 / 13 (seeds 4 and 7) |
| cal_fail asserted | at no seed |
| code range | 18 to 23 |

The seeds' code_a and code_b are, in seed order from 1 to 30: 20/15, 22/13,
19/21, 28/15, 17/19, 20/19, 27/14, 19/21, 19/19, 20/22, 17/19, 18/23, 19/19,
19/21, 19/18, 20/20, 19/26, 17/23, 18/19, 17/18, 16/21, 18/20, 21/17, 20/19,
16/21, 19/19, 22/17, 20/19, 26/14 and 19/22. The passes lie up to 13 codes
apart against the threshold of 20 (Sec. 29), so no seed within its limits is
flagged. Their sd, 5.32 codes, is above the 3.93 that the offsets bench gave
on the OTA before Sec. 31, whose offset was 8.1 mV rms against 11.0 mV now
(make yield below), so the threshold of 20 stood at 3.6 sd of this run; it
is 25 since Sec. 35. The
calibrated mean sits 0.47% below the run without mismatch, and the seeds with
the passes furthest apart (4, 7) calibrate high.

### 33.3 Operating ranges of ibias and vcm

The chip bench ran with ibias or vcm moved at the corners that bind each
(`--ibias-ua`, `--vcm`).

| Run | code (a / b) | cal_fail | cut-off error (%) | THD (dB) | ladder / replica junction (V) | ripple (dB) | supply current (mA) |
|---|---|---|---|---|---|---|---|
| ibias 9 uA, hot_low | 51 (51 / 51) | 0 | -2.41 | -51.77 | -0.173 / -0.122 | 0.68 | 1.44 |
| ibias 11 uA, fast_hot | 13 (13 / 12) | 0 | -0.28 | -53.31 | -0.126 / -0.067 | 0.59 | 1.00 |
| ibias 11 uA, cold_high | 13 (13 / 13) | 0 | -0.48 | -50.25 | 0.158 / 0.207 | 0.54 | 0.98 |
| vcm 1.15 V, hot_low | 48 (48 / 48) | 0 | -1.39 | -49.93 | -0.159 / -0.110 | 0.60 | 1.52 |
| vcm 1.25 V, hot_low | 41 (41 / 41) | 0 | -3.82 | -52.35 | -0.184 / -0.132 | 0.78 | 1.40 |
| vcm 1.15 V, cold_high | 18 (18 / 18) | 0 | -0.30 | -50.25 | 0.166 / 0.212 | 0.52 | 1.00 |
| vcm 1.25 V, cold_high | 16 (16 / 16) | 0 | +0.31 | -50.26 | 0.151 / 0.197 | 0.48 | 0.97 |

Every locked row holds with ibias from 9 to 11 uA and vcm from 1.15 to
1.25 V, where the circuit of Sec. 28 held only 9.5 to 11 uA and 1.2 to 1.25 V.
The freed pair margin and top Gm of Sec. 31 carry hot_low's low ends. vcm at
1.25 V at hot_low calibrates at -3.82%, the nearest of these to the locked 4%,
because the replica's Gm follows vcm more than the ladder's.

### 33.4 Linearity and dynamic range

The chip bench took 600 mVpp tones at typical and cold_high and an 850 mVpp
tone at typical (`--tone-mvpp`), as Sec. 27 on the circuit before.

| Figure | typical | cold_high |
|---|---|---|
| THD at 300 / 600 mVpp (dB) | -52.25 / -42.90 | -50.27 / -40.71 |
| THD at 850 mVpp (dB) | -38.12 | not run |
| ladder junction at 600 mVpp (V) | 0.019 | 0.196 |
| swing at THD -40 dB (mVpp at the source) | 741 | 632 |
| output at THD -40 dB (mV rms) | 118.0 | 100.8 |
| output noise, .noise, 10 kHz to 1 MHz (uV rms) | 134.3 | 114.6 |
| dynamic range (dB) | 58.9 | 58.9 |
| power (mW) | 1.83 | 1.94 |
| figure of merit P / (N fc DR) (fJ) | 0.79 | 0.84 |

THD rises by about 9.5 dB for each doubling, against 8.2 dB on the circuit
of Sec. 27, because the wider pair's large-signal ratio is lower (0.913
against 0.945 at typical, Sec. 31.2). The swing at THD -40 dB is
interpolated at typical and extrapolated at cold_high. The lower noise holds
the dynamic range within 0.7 dB of Sec. 27.

### 33.5 Yield through the model with one DAC a chip (make yield)

`make yield` (200 draws, spreads from 30 samples of each OTA bench at
typical, model fitted at typical) ran once, in 78 s. The transistors' figures
are those of Sec. 33.2.

| Figure | model, make yield | transistors, 30 seeds |
|---|---|---|
| draws or seeds within 4% | 100% (200 of 200) | 30 of 30 |
| within 2% | 88.5% | 25 of 30 |
| mean / sd of the calibrated cut-off error (%) | -0.15 / 1.26 | -0.94 / 1.15 |
| worst (%) | -4.00 | +3.06 |
| sd at code 20 (%) | 1.84 | 1.65 |
| codes | 17 to 24 | 18 to 23 |
| Gm spread a side: all / local / DAC (%) | 1.77 / 1.09 / 1.40 | – |
| input offset, 1 sigma (mV) | 11.0 | – |

The model's worst draw lands on -4.00%, at the row's edge, and its mean sits
0.8% above the transistors'. The two spreads agree within 0.11% in sd.

## 34. Clean-clone CI of the resized OTA

.ci/run on a clean clone of commit 0fffcb4 with an empty HOME, started at
19:44 on 2026-12-25 with nothing else running, under /usr/bin/time. It exited
0 with SIGNOFF PASS ota and SIGNOFF PASS filter: every row passed at the five
corners and the ten mismatch seeds, and all three planted faults of the
filter and the layout fault of the OTA were caught.

| Figure | value |
|---|---|
| wall time | 963 s (16 min 3 s) |
| CPU time, user + system | 6245 + 87 s = 105.5 CPU-minutes |
| spec group / faults group of signoff/filter.toml | 787 s / 157 s |
| ten seeds: mean / sd / worst calibrated cut-off (%) | -0.67 / 1.65 / +3.06 (seed 7) |
| ten seeds: passes apart, worst; cal_fail | 13 codes (seed 4, 28 and 15; seed 7, 27 and 14); none |
| cut-off at the five corners (%) | -2.09 (hot_low) to +0.18 (fast_hot) |
| THD, worst (dB) | -50.27 (cold_high) |
| replica junction, worst (V) | 0.204 (cold_high) |
| CMFB phase margin, least (deg) | 64.0 (cold_high) |
| cm_recover, worst from vcm / from static (mV) | 4.56 / 0.010 |
| cm_static, worst (mV) | 5.81 (cold_high) |
| Gm at code 63, least (uS) | 50.99 (hot_low) |
| model_cutoff, the model's balance (%) | -2.16 (hot_low) to +0.65 |

The CI's chip run at fast_hot ends one code above the run of make sim's
settings in Sec. 31.5 (code 17 against 16, +0.18% against -1.20%), and the
one at slow_cold 0.06% from it, because sign-off writes its own corner
header. Both
CPU limits of the issue are met on this machine: 105.5 CPU-minutes against
200, and about 260 CPU-seconds a chip run at typical against 360. The
pending list that the run printed still held the ci_time row, which was
removed after it.

## 35. Offsets and static common mode over 30 seeds on the resized OTA

`make offsets SAMPLES=30` and `signoff sim signoff/filter.toml cm_static
--corner typical --samples 30` ran one after the other on commit bb532d9
(circuit of 2a5f45b, extracted OTA), 2026-12-25 from 20:12, with nothing else
running: 426 s wall and 3128 s user, then 281 s wall and 2129 s user.

| Figure (30 seeds) | mean | sd | worst (seed) |
|---|---|---|---|
| comparator offset (mV) | +0.09 | 3.85 | -11.37 (22) |
| replica offset at DC (mV) | -2.09 | 7.59 | -19.34 (18) |
| replica offset on the hold node, switched (mV) | -1.93 | 7.08 | -18.27 (18) |
| comparator / replica offset (codes) | +0.03 / -0.59 | 1.19 / 2.17 | |
| code_a - code_b (codes) | +1.23 | 4.98 | +14.04 (18) |
| hold-voltage LSB (mV) | 3.25 | 0.09 | |
| DAC step at code 20 (%) | 1.40 | 0.03 | 1.47 (8) |

The replica's offset grew from 6.6 to 7.6 mV rms with the OTA of Sec. 31, and
the hold-voltage LSB fell with the smaller DAC step, so the spread of the
passes rose from 3.3 to 5.0 codes sd, as the chip's 30 seeds showed (5.32,
Sec. 33.2). The rule of Sec. 29 then gives 1.23 + 4.5 x 4.98 + 1 = 24.6, so
MAX_SPREAD is 25. sar_tb's spread_at_limit now has a spread of 25 (not
flagged) and spread_over_limit one of 26 (flagged); make sar-tb and make
sar-reset give failures = 0 and unknown_outputs = 0, and the planted
sar_pass_b_uninverted fault still gives 260 failures in a patched copy.

The static node common mode over the same 30 seeds, from each sample's
printed errors (the worst of the three nodes a sample):

| vcm (V) | code | worst (mV) | rms (mV) | samples over 10 mV |
|---|---|---|---|---|
| 1.15 | 0 | 15.2 | 9.9 | 14 |
| 1.15 | 20 | 13.1 | 8.0 | 6 |
| 1.15 | 63 | 10.4 | 6.9 | 1 |
| 1.2 | 0 | 16.2 | 10.8 | 16 |
| 1.2 | 20 | 13.9 | 8.7 | 7 |
| 1.2 | 63 | 11.1 | 7.0 | 2 |
| 1.25 | 0 | 17.3 | 11.7 | 18 |
| 1.25 | 20 | 14.8 | 9.4 | 12 |
| 1.25 | 63 | 11.9 | 7.2 | 4 |

At code 20 and vcm 1.2 V, near the calibrated codes of Sec. 33.2 (18 to 23),
23 of 30 lie within 10 mV, against 26 of 30 on the OTA of Sec. 23; the worst
there falls from 16.2 to 13.9 mV, and over every code and vcm from 20.0 to
17.3 mV (seed 13). Without mismatch the figure is 4.34 mV at typical.

## 36. Clean-clone CI of the final commit

.ci/run on a clean clone of commit 905ffd8 (the circuit of Sec. 34 with
cal_fail's threshold at 25), empty HOME, started at 20:25 on 2026-12-25 with
nothing else running. It exited 0 with SIGNOFF PASS ota and SIGNOFF PASS
filter in 899 s wall (14 min 59 s) and 5802 + 88 s of CPU time, 98.2
CPU-minutes; the spec group took 732 s and the faults group 150 s. Its
values.csv differs from that of Sec. 34 only in the logic's flow (setup slack
19.979 against 19.977 ns, hold slack 0.146 against 0.155 ns, from the new
constant) and in slow_cold's start-up (1.60119 against 1.60121 us). The
datasheet and the README's results are made from this run.

The model bench's two switched-capacitor decks were then given one shared
source block and make yield its sample reading through benches/samples.py
(same decks, same yield: worst -4.00%, mean -0.15%, sd 1.26%). The
clean-clone CI of that commit, d640921 (`CI=true HOME=$(mktemp -d) bash
.ci/run`, started at 21:05), exited 0 with SIGNOFF PASS ota and SIGNOFF PASS
filter in 1006 s wall (16 min 46 s) and 6610 + 96 s of CPU time, 111.8
CPU-minutes, and printed signoff/pending.

## 37. The 500 kHz mode

A pin bw selects a cut-off of 500 kHz. Every ladder and replica OTA is two
identical halves (xschem/ota_half.sch, drawn by layout/ota_half.tcl, placed
twice by spice/ota.spice), and in the 500 kHz mode the second half of each is
off, with half B of C_sc (its phases gated by full) and the switched pair of
C_h's quarters. Runs below are on the extracted half unless said otherwise.

### 37.1 Steps to the circuit

Each step below was run on the working tree on top of 28c0244, in this order.

| Step | Run | Result |
|---|---|---|
| Half cell at half width, one PMOS passing pbias | scripts/run_deck.sh benches/ota.sp tt 27 1.8 (schematic) | Gm at code 63 45.1 uS against 58.8 uS for the whole OTA; pb 40 mV above pbias (doc/notes/half_bias_pass_gate.md) |
| Both bias switches as transmission gates | the same | Gm 26.97 / 39.33 / 58.92 uS at codes 0, 20, 63 against 26.92 / 39.27 / 58.79 for the whole OTA; ratio of the modes 0.500 at the three codes, and 0.500 at fs 85 C 1.62 V and sf -40 C 1.98 V |
| MQ as one 0.42/22.4 or 0.5/26.7 device | the same | refused by the kit (no model bin beyond L = 20 um); MQ became two devices in series |
| Each half pulling its own z low when off | scripts/run_deck.sh benches/cmfb.sp at five corners (schematic) | worst phase margin in the 500 kHz mode 49.8 degrees at cold_high, 55.4 at typical (doc/notes/bw_cm_loop_margin.md) |
| z shared by the halves, sinks cut at their sources | the same | 68.6 degrees at cold_high, 74.8 at typical, 73.5 at slow_cold; extracted, 80.4 at fast_hot and 89.4 at hot_low (1 MHz mode: 62.6, 67.2, 67.2, 73.5, 83.8) |
| First chip runs, both modes | python3 benches/chip.py [--bw] at typical | code 20 in both; cut-off -2.79% (1 MHz) and -8.69% (500 kHz), ripple 0.78 and 1.18 dB |
| gneg cells and capacitors, by AC at the held code 20 | copies of run 2 of those runs with filter_core varied | 500 kHz mode with no extra cell: -8.69%, 1.18 dB; with one cell on VL in that mode only: -2.47%, 0.80 dB (1 MHz: -2.79%, 0.78 dB); then every ladder capacitor 3% smaller: +0.09% and 0.49 dB (1 MHz), +0.29% and 0.52 dB (500 kHz) (doc/notes/bw_excess_phase.md) |
| Chip runs with the trim | python3 benches/chip.py [--bw] at typical | 1 MHz: code 20, +0.09%, ripple 0.49 dB, THD -52.38 dB, 133 uV, 1.05 mA, 501 CPU-s; 500 kHz: code 20, +0.29%, 0.52 dB, THD -50.04 dB, 147 uV, 0.57 mA, 581 CPU-s |
| Finger widths of the whole OTA | scripts/run_deck.sh --extracted on a one-point copy of benches/cm_static.sp at cold_high, vcm 1.25 V, code 0 | static common mode 20.8 mV from vcm with the first drawing, 5.7 mV with the whole OTA's finger widths (doc/notes/half_finger_width.md, commit ca95be7) |

The OTA in halves holds about three times the transistors of the whole OTA
in the chip deck. On the first 14 us of run 1 at typical, the CPU time was
133 s with the first extraction, 110 s with Magic's shorted dummies left out,
100 s with coupling capacitors under 0.1 fF also left out, and 78 s with KLU as
well (86 s KLU alone). A larger reltol of 2e-3 gave 85 s but was not taken,
because it changes every figure's accuracy; method = gear took 176 s, and a
larger largest step took the same time. The tone is now measured over one
period in both modes (10 us at 100 kHz, 20 us at 50 kHz), which shortens run
1 to 66 us at 1 MHz and 76 us at 500 kHz.

### 37.2 Clean-clone CI of ca95be7, stopped

`.ci/run` on a clean clone of commit ca95be7 (the redrawn halves, capacitors
3% under the whole OTA's) was started at 00:21 beside the crossings of
Sec. 37.3 and stopped at 01:23, after SIGNOFF PASS ota and the chip, model,
cmfb, cm_recover and ota benches of the filter. At 1 MHz it put the calibrated
cut-off at +1.73% (typical), +1.70% (slow_cold), +0.83% (fast_hot), +0.16%
(hot_low) and +2.32% (cold_high), the ten seeds between -0.61% and +2.66%, THD
at -50.31 dB or below and the replica's junction at 0.204 V (cold_high). In the
500 kHz mode typical and slow_cold gave +2.18% and +2.24%, and the model bench
put the model's cut-off at its balance at +4.49% at cold_high, past the 4% of
bw_model_cutoff. The whole cut-off sat about 1.6% high, because the redrawn
half adds less node capacitance than the first drawing for which the
capacitors had been trimmed. The capacitors were made 1.8% larger (commit
2e22cd2). The OTA bench gave a Gm ratio of 0.500 between the modes at codes 0,
20 and 63 at the five corners, and cmfb at least 76.7 degrees at 1 MHz and
83.5 degrees at 500 kHz.

### 37.3 Crossings in the 500 kHz mode (make crossings BW=1), not completed

`benches/samples.py crossings --bw` ran in four `--only` groups. Four
crossings finished on commit ca95be7, whose capacitors were 1.8% smaller than
the final ones (so their cut-off reads about 1.6% high against the final
circuit). The table gives them as printed.

| Crossing | code | cut-off (%) | ripple (dB) | THD (dB) | ladder / replica junction (V) | noise (uV) | worst_cm_bw / recover_bw / static_cm_bw (mV) |
|---|---|---|---|---|---|---|---|
| ss 85 C 1.62 V, high MIM | 40 | +0.92 | 0.43 | -51.44 | -0.001 / 0.046 | 162.1 | 4.48 / 2.49 / 3.67 |
| fs -40 C 1.62 V | 13 | +1.01 | 0.42 | -48.76 | -0.101 / -0.047 | 124.7 | 3.14 / 0.50 / 4.25 |
| sf -40 C 1.62 V | 12 | +1.30 | 0.45 | -47.53 | 0.149 / 0.196 | 129.9 | 4.97 / 0.40 / 6.33 |
| sf 85 C 1.98 V | 26 | +2.78 | 0.54 | -51.21 | 0.060 / 0.104 | 155.9 | 4.18 / 1.04 / 5.01 |

The other nine did not finish in this session. On the first drawing of the
halves (working tree before ca95be7), ff -40 C 1.98 V with low MIM stopped at
the bench's own check of the noise run: the gain that .noise implies was
-10.04 dB at 1 kHz against the AC's -6.55 dB. A rerun of that run 3 with an
operating point printed first gave the same ladder node voltages as run 2
(within 0.1 uV) and the same -10.04 dB with and without `.options sparse`; the
cause was not found. On that drawing the sf -40 C crossings also gave 21 and
31 mV of static common mode in both modes, which led to the redrawing of
Sec. 37.1. The runs that were under way when the capacitors changed (01:23)
were stopped and started again on commit 2e22cd2 at a low priority beside the
CI of Sec. 37.6, and stopped at the session's end. By then four chip runs had
finished on 2e22cd2, each calibrating with every figure printed: ff -40 C
1.98 V low MIM at code 3 and +0.25% (so the noise check that stopped it on the
first drawing passed here), ss -40 C 1.62 V low MIM at code 6 and -0.32%, sf
-40 C 1.98 V at code 10 and +1.56%, and fs 85 C 1.62 V at code 31 and -1.17%
with its common-mode decks done (static 3.54 mV in the 500 kHz mode). The
common-mode decks of the first three and the remaining five crossings did not
run.

### 37.4 Mismatch over 30 seeds in the 500 kHz mode, not completed

`make mismatch BW=1 SAMPLES=30 JOBS=4` was started three times: on the first
drawing (stopped when the drawing changed), on ca95be7 (stopped when the
capacitors changed) and on 2e22cd2 at a low priority beside the CI; its nominal run and seeds 1 to 3 had not finished when the session
ended, and it was stopped. The ten seeds of the CI's
fc_error_mismatch row cover the 1 MHz mode only.

### 37.5 Hold settling in the 500 kHz mode (make steps BW=1)

`make steps BW=1` at ss -40 C 1.62 V and at sf -40 C 1.98 V (the header's
default MIM corner for each), on the first drawing of the halves, gave an LSB
of 2.92 and 3.34 mV and a residual at strobe 12 of 0.028 and 0.090 LSB with
a 50% clock (0.030 and 0.083 LSB at 60%). With half of C_sc on half of C_h the
hold node settles within a tenth of an LSB by the strobe, as N3 of the design
review asks.

### 37.6 Clean-clone CI of 2e22cd2

`.ci/run` on a clean clone of commit 2e22cd2, empty HOME, started at 01:24 on
2026-12-26 with the runs of Secs. 37.3 and 37.4 beside it at a low priority
(autogroup nice 19), took 2735 s wall and 15792 + 169 s of CPU time, 266
CPU-minutes, and exited 2. SIGNOFF PASS ota. SIGNOFF FAIL filter: 36 of the
46 spec items passed and the faults check caught all five planted faults,
bw_half_left_on among them (Gm ratio 1.0). The ten items that failed are the
rows of chip_bw at fast_hot, where the bench stopped at its check of the noise
run: the gain that .noise implies at 1 kHz was -7.47 dB against the AC's
-6.38 dB. The figures of both modes at the five corners are in the README's
results. At 1 MHz the calibrated cut-off lies from -1.57% (hot_low) to +0.57%,
the ten seeds from -2.30% to +1.06% with a mean of -0.47% and an sd of 0.91%,
the passes up to 10 codes apart, and the replica's junction reaches 0.204 V at
cold_high. At 500 kHz the four corners that ran lie from -0.93% to +1.99%,
with THD at -48.2 dB or below. The datasheet could not be made from this run,
because its generator refuses a bench that stopped.

After the CI, run 3 of chip_bw at fast_hot was run again alone, from a copy
of its run folder (same deck, header, cells and node file): four times as it
stood, once with OMP_NUM_THREADS=1 and once with an empty environment. Every
run gave -6.38 dB at 1 kHz from the noise spectra, equal to the AC, against
the -7.47 dB that the CI's own run 3 wrote (its noise_code.dat holds 1.115 uV
and 2.635 uV at 1 kHz where the reruns give 1.216 uV and 2.535 uV). The
failure did not reproduce and its cause was not found.

## 38. The 500 kHz mode finished

### 38.1 The noise run's check at fast_hot

`python3 benches/chip.py --corner ff --temp 85 --vdd 1.98 --rescap low --bw`
on commit 70162cf (2026-12-26, alone) calibrated at code 15 and stopped at
the check of run 3: -9.76 dB at 1 kHz from the noise spectra against the
AC's -6.39 dB. It took 27 min 4 s of CPU time, 23.5 min of it in run 1.
Unlike the CI's failure of Sec. 37.6, this one repeated. Variants of its run
3 (doc/notes/noise_gmin.md) showed that the first .noise of a process gave
-9.76 dB after an op or an AC as well, that a second .noise gave -6.39 dB,
that an op printed first matched run 2's node by node, and that the answer
moved with the convergence path (-8.02 dB with reltol=1e-5, -6.39 dB with
vntol=1e-9 or without the .nodeset lines). With gmin=1e-11 every variant at
the default reltol gave -6.39279 dB, 0.0001 dB from the AC. Run 3 now sets
gmin=1e-11 (commit 6ac2172); the check and its 1 dB are unchanged.

### 38.2 CPU time

Each of these benches was run once at typical with `signoff sim
signoff/filter.toml BENCH --corner typical --samples 0`, seven at once on
commit 70162cf (CPU seconds, user): ota 3, model 89, model_bw 116, cmfb 102,
cm_recover 150, cal_offsets 215 and cm_static 541. cal_offsets is not read
by any row, and `signoff run` leaves such a bench out. cm_static's 384
operating points each needed gmin stepping after a failed direct Newton
run. Attempts:

| Attempt | Run | Result |
|---|---|---|
| `.options noopiter klu` in cm_static.sp | the same signoff sim, beside five chip runs | 312 s, every printed figure equal; kept (doc/notes/deck_solver_options.md) |
| the same in cm_recover.sp | the same | 63 s, every printed figure equal; kept |
| the same in cmfb.sp | the same | 153 s, phase at unity gain moved in the seventh digit; not kept |
| dc sweeps of vcm and code bit 0 in cm_static.sp | scripts/run_deck.sh --extracted on a copy, tt 27 C 1.8 V | gmin stepping at every point of the sweep too; not kept |
| itl4=30 in run 1 | first 14 us of run 1 at ff 85 C 1.98 V, 1 MHz mode, beside other runs | 29380 iterations, 1281 of 5849 time points rejected, as with the default: the rejections come from the truncation error, not from Newton runs; not kept |
| method=gear in run 1 | the same | 46676 iterations, 2743 rejected, 290 s against 179 s; not kept |

The chip bench's run 1 stays as it was. At ff 85 C a chip run takes about
2.8 times the CPU time of one at typical (27 against 9.7 CPU-minutes in the
500 kHz mode, Sec. 37.1).

### 38.3 Clean-clone CI of 57d37b9

`.ci/run` on a clean clone of commit 57d37b9, empty HOME, started at 13:21 on
2026-12-26, took 4536 s wall and 26811 + 271 s of CPU time, 451 CPU-minutes,
and exited 0 with SIGNOFF PASS ota and SIGNOFF PASS filter: 46 of 46 spec
items in 4151 s, and the faults check's four items (the five planted faults)
in 351 s. For its first 40 minutes the 30-seed run of Sec. 38.5 and three
groups of the crossings of Sec. 38.4 ran beside it at autogroup nice 19, up
to 20 runnable processes on the 8 cores. They were stopped at 14:01; the
crossings started again at 14:18 at the same priority, on the three cores
that the CI's last benches left idle, and the 30-seed run after the CI. The
CPU time is therefore not that of the CI alone, and no run of
the CI alone was made in this session; the CI of 2e22cd2 (Sec. 37.6), with
fewer runs beside it, took 266 CPU-minutes before the savings of Sec. 38.2.

In the 1 MHz mode every figure equals that of Sec. 37.6. In the 500 kHz mode
fast_hot now calibrates at code 17 (passes 16 and 17) to +0.62%, with 0.56 dB
of ripple, 40.7 dB of attenuation, THD -51.0 dB, 167 uV of noise and 0.54 mA;
the other four corners give the figures of Sec. 37.6 (noise 149, 127, 161 and
129 uV, as before). Over both modes the calibrated cut-off lies from -1.57%
to +1.99%. The bw THD stretch row (-50 dB) is missed at slow_cold (-48.87),
hot_low (-49.93) and cold_high (-48.18 dB); it gates nothing. The model's
search lands one code under the chip's at typical (19 against 20, 1.29%
apart) and at fast_hot (16 against 17, 1.31%), where its balance points are
codes 19.91 and 16.80.

### 38.4 Crossings in the 500 kHz mode (make crossings BW=1)

`make crossings BW=1`, in groups chosen with ONLY=, ran all 13 crossings between
14:18 and 15:40 on 2026-12-26 (a first start at 13:22 was stopped at 14:01), on working trees whose circuit, benches and
decks were those of commit 57d37b9 (later commits change documents and
scripts/datasheet.py only). Runs that were stopped and started again, to make
room for the CI of Sec. 38.3 or to spread the last crossings over more cores,
were run again from their start. Every crossing calibrated with cal_fail low
and printed every figure; each run took 1163 to 1752 s of wall time beside
five to eight others. The table gives the figures as printed.

| Crossing | code (A / B) | cut-off (%) | ripple (dB) | atten. (dB) | THD (dB) | ladder / replica junction (V) | noise (uV) | worst_cm_bw / recover_bw / static_cm_bw (mV) |
|---|---|---|---|---|---|---|---|---|
| ss 85 C 1.62 V, high MIM | 40 (40 / 39) | -0.72 | 0.56 | 40.2 | -51.45 | -0.001 / 0.046 | 162.5 | 4.48 / 2.49 / 3.67 |
| ff -40 C 1.98 V, low MIM | 3 (3 / 3) | +0.25 | 0.56 | 40.6 | -47.74 | -0.033 / 0.029 | 128.8 | 4.36 / 0.38 / 5.64 |
| ff 85 C 1.62 V, low MIM | 18 (18 / 18) | -2.17 | 0.78 | 40.5 | -50.65 | -0.130 / -0.079 | 165.3 | 4.48 / 0.86 / 5.29 |
| fs -40 C 1.62 V | 13 (13 / 13) | -0.63 | 0.55 | 40.3 | -48.75 | -0.101 / -0.047 | 125.0 | 3.14 / 0.50 / 4.25 |
| fs -40 C 1.98 V | 11 (11 / 11) | +0.96 | 0.43 | 40.3 | -49.05 | -0.098 / -0.044 | 126.1 | 2.75 / 0.48 / 3.69 |
| fs 85 C 1.62 V | 31 (30 / 31) | -1.17 | 0.61 | 40.3 | -50.59 | -0.187 / -0.136 | 162.6 | 3.14 / 1.23 / 3.54 |
| fs 85 C 1.98 V | 28 (28 / 28) | +0.08 | 0.57 | 40.5 | -51.09 | -0.185 / -0.135 | 166.0 | 3.18 / 1.15 / 3.15 |
| sf -40 C 1.62 V | 12 (12 / 12) | -0.34 | 0.56 | 40.4 | -47.52 | 0.149 / 0.196 | 130.3 | 4.97 / 0.40 / 6.33 |
| sf -40 C 1.98 V | 10 (10 / 10) | +1.56 | 0.48 | 40.5 | -47.90 | 0.152 / 0.203 | 130.6 | 4.54 / 0.39 / 5.75 |
| sf 85 C 1.62 V | 28 (28 / 28) | -1.26 | 0.65 | 40.4 | -50.73 | 0.057 / 0.102 | 166.1 | 4.49 / 1.05 / 5.39 |
| sf 85 C 1.98 V | 26 (25 / 26) | +1.12 | 0.54 | 40.5 | -51.21 | 0.060 / 0.103 | 168.2 | 4.18 / 1.04 / 5.01 |
| ss -40 C 1.62 V, low MIM | 6 (6 / 6) | -0.32 | 0.55 | 40.5 | -47.93 | 0.074 / 0.125 | 131.4 | 3.26 / 0.50 / 4.30 |
| ff 85 C 1.98 V, high MIM | 35 (35 / 35) | +0.17 | 0.59 | 40.4 | -50.83 | -0.105 / -0.059 | 163.4 | 4.17 / 0.95 / 4.81 |

Against the limits of the 500 kHz rows, all 13 crossings meet every one: the
calibrated cut-off lies from -2.17% (ff 85 C 1.62 V, low MIM) to +1.56% (sf
-40 C 1.98 V), within 4%, and outside the 2% stretch at that one crossing;
ripple at most 0.78 dB, attenuation at least 40.2 dB, THD -47.52 dB at worst,
the ladder's junction within 0.152 V and the replica's within 0.203 V, noise
at most 168.2 uV, and the common mode within 4.97 mV of vcm 10 us after a
start at either rail, within 2.49 mV of its static value, and within 6.33 mV
statically over every code and vcm. THD misses the -50 dB stretch at the six
-40 C crossings (-47.52 to -49.05 dB) and meets it at the seven 85 C ones. The 1 MHz crossings
were not rerun on the halves.

### 38.5 Mismatch over 30 seeds in the 500 kHz mode, stopped

`make mismatch BW=1 SAMPLES=30 JOBS=5` on commit 6c89d3f, started at 14:39
after the CI beside the crossings of Sec. 38.4: the nominal run calibrated at
code 20 (22 minutes of wall time, nine runs on the eight cores), and seeds 1
to 4 each stopped at the chip bench's check that run 1's and run 2's
operating points drew the same mismatch (seed 1: offsets 11.466 and 11.525
mV). The run was stopped at 15:11 with no seed finished. Run 1's operating
point is taken in reset, where the logic's bw_q is still 0 and every OTA half
is on; run 2's is in the 500 kHz mode. Run 2's deck on a copy of seed 1's
folder, with its first operating point solved with bw low, gave -5.321 mV,
so the decks differ under mismatch beyond the mode; the cause was not found
and the bench was left as the CI passed it (doc/notes/bw_offset_check.md).
An earlier start at 13:19 beside the CI was stopped at 14:01 (Sec. 38.3).

### 38.6 Clean-clone CI of 5b4f817, alone

`.ci/run` on a clean clone of commit 5b4f817 (the circuit, benches and decks
of 57d37b9, with the documents, the datasheet generator and its output of
this session), empty HOME, started at 15:39 on 2026-12-26 with no other run
of the project on the machine, took 4165 s wall and 25354 + 241 s of CPU time,
427 CPU-minutes, and exited 0: SIGNOFF PASS ota and SIGNOFF PASS filter, 46 of 46 spec items; the faults check caught all five planted faults.
