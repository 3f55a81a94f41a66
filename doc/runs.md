# Recorded runs

These runs stand outside CI. Each was run once on the schematic with the
circuit of this commit unless said otherwise, and its printed figures are
copied here as they came.

## 1. Force pins at 10 ohm and 1 kohm (make r1)

The chip bench at tt, 27 C, 1.8 V with frefp, frefn driven through 10 ohm and
then through 1 kohm.

| Force resistance | code | fc_error_pct |
|---|---|---|
| 10 ohm | 19 | -0.61 |
| 1 kohm | 18 | -2.25 |

The two differ by one code, against the 0.1% asked. With 1 kohm a side, C_sc
(9.3 pF) charges through about 1.7 kohm a side including the chopper and the
switch, a differential time constant near 32 ns, so phi1 (about 116 ns) holds
only 3.6 time constants and the charge falls short by a few percent. Settling
to 0.1% within phi1 needs a time constant under about 16.5 ns, and the 1 kohm
source alone gives 18.6 ns with this C_sc, so the case is out of reach by
analysis at 1 kohm. It stays listed in signoff/pending.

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
