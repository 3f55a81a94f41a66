# The noise run's gain off the AC's at ff 85 C in the 500 kHz mode

## Seen
In the clean-clone CI of commit 2e22cd2, chip_bw at fast_hot (ff, 85 C,
1.98 V, low MIM) stopped at the bench's check that run 3's noise analysis
sees run 2's operating point: the gain that .noise implies at 1 kHz was
-7.47 dB against the AC's -6.38 dB. Six reruns of that run 3 from a copy of
its folder gave -6.38 dB. On 2026-12-26 a fresh `python3 benches/chip.py
--corner ff --temp 85 --vdd 1.98 --rescap low --bw` on commit 70162cf
stopped at the same check with -9.76 dB against -6.39 dB (code 15), and this
one repeats.

## Cause
Run 3's deck was run again with only its control lines changed. Each line is
one ngspice process on the same netlist and .nodeset lines:

| Control lines or options | gain at 1 kHz (dB) |
|---|---|
| noise (as the bench) | -9.76 |
| op, then noise | -9.76 |
| ac, then noise | -9.76 (the ac gives -6.39) |
| noise, then noise again | -9.76, then -6.39 |
| op, then ac from vsigp alone, and from a common-mode input | -6.39, and -155 |
| noise with no .nodeset | -6.39 |
| noise, reltol=1e-5 | -8.02 |
| noise, vntol=1e-9 | -6.39; with reltol=1e-5 as well -7.29 |
| noise, gmin=1e-10 or 1e-11 | -6.39 |
| noise, gmin=1e-11 with vntol=1e-9, reltol=2e-3 or abstol=1e-13 | -6.39 in each |
| noise, gmin=1e-11 with reltol=1e-5 (with and without vntol=1e-9) | -18.4 and -7.52 |
| noise, rshunt=1e10 | -6.39 |
| noise, 10 Gohm from ten internal nodes of ota_half to vss | -7.26 |

An op printed before the noise matches run 2's node by node (within 17 uV),
and the circuit has no common-mode to differential path at that point
(-155 dB), so the answer of .noise's first solve depends on how its operating
point was reached rather than on the circuit. The reading that fits the
table, not shown node by node: in the 500 kHz mode the off halves' nodes
and the switched-off quarters of C_h and half of C_sc are held only by
leakage, near the default gmin of 1e-12 S, which leaves the system
ill-conditioned, so that different convergence paths (the default
tolerances from the .nodeset start, or reltol=1e-5) land on different
small-signal answers. A tenfold gmin fixed the result under every
default-reltol variation tried; reltol=1e-5 breaks it either way, and the
bench does not use it.

## Fix
Run 3 sets gmin=1e-11. The AC gain moves by 0.0001 dB (-6.39279 against
-6.39289 dB); ngspice's gmin carries no noise. The check itself and its 1 dB
are unchanged. Not done: giving every off node a switch to a rail, which
would cost devices in every chip run; the ten internal nodes of the test
above fixed only part of it, so the leakage-held nodes of the calibrator
count too.
