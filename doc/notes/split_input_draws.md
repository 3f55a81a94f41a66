# Split input stage reverted for its mismatch draws

## Seen
The clean-clone CI run of commit b9e8552, which split the input OTA into two
that each take one side of the input against vcm, failed the locked mismatch
row: sample 6 of the ten fixed seeds stopped at the start-up check with VL's
common mode 25.7 mV from vcm at reset release. THD had improved by 3.8 to
8.5 dB at the five corners.

## Cause
The new OTA, gneg cell and well diodes change the order in which ngspice
draws every device's mismatch, so each seed draws another circuit. One of the
new ten met the static node common-mode fault that stops seed 12 of the
30-seed run and the two hot crossings (node_cm_hot_slow.md).

## Fix
The split was reverted (commit 87021cd) and is recorded as attempt 1 on the
THD stretch row (Recorded runs, Sec. 17). It can come back once the node
common mode is fixed.
