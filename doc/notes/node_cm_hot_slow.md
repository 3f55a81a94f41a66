# Node common mode outside the start-up band at ss 85 C and on one seed

## Seen
make crossings at ss, 85 C, 1.62 V with high MIM stopped at the chip bench's
start-up check: VL's common mode was 21.4 mV above vcm at reset release, and
after calibration it sat 35 mV above (V1 31 mV). In the 30-seed mismatch run
at typical, seed 12 stopped the same way, VL at 21.6 mV.

## Cause
Not a slow start: the common mode is static. The lvt mirror's output current
runs a few percent high against its diode, the loads carry more than half the
tail to offset it, and the triode CMFB turns the rest into common mode. The
error grows with the tail current, so with the code, and local mismatch moves
it by some mV a node. VL has no gneg cell.

## Fix
None kept. Three attempts on the OTA (doc/runs.md, Sec. 13) narrowed the
node common mode's span over nine corners from 43 mV to 30 mV at best: longer
CMFB triodes raise the loop's gain but lift the mirror and take the pair's
margin at hot_low, and longer mirrors give that margin back but let the
solver find the ladder's second DC state. The cases stay listed in
signoff/pending (crossings, mismatch_30). The next step is a CMFB with more
gain per volt of headroom, judged at ss 85 C, fs 85 C 1.98 V and over the
seeds.
