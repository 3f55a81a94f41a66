# Merged fingers change every mismatch seed

## Seen
Merging the extracted OTA's parallel fingers into instances of m = N and
writing the bias DAC's unit arrays as single instances of mult = N (commit
5bbafc3) gave the same chip-bench figures at typical to the digits printed,
at 211 CPU-seconds against 697. On that netlist the 30-seed run (doc/runs.md,
Sec. 10, run A) had seeds 2 and 17 stop at the start-up check; seed 2 is one
of the ten seeds of the fc_error_mismatch row, which the unmerged netlist
met in CI.

## Cause
The kit draws a mismatch number per device instance. With fewer instances
the same seed gives every device another draw, although each merged device
spreads as its N fingers would together (mult = N in the kit's 1/sqrt(l w mult)).
The seeds that stop are those whose draws push a node's static common mode
past the 20 mV start-up band (doc/notes/node_cm_hot_slow.md).

## Fix
Reverted (commit 4af649e), so that a row once met is not lost to new draws.
The merge can come back with the common-mode fix, after which every seed is
judged again in any case (doc/runs.md, Sec. 12).
