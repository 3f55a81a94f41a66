# KLU solver on the chip bench

## Seen
To bring one chip run nearer the plan's 4 to 7 CPU-minutes, `.options klu`
was added to the first run's deck in benches/chip.py (a local change, not
committed) and the bench run at typical in the session of 2026-12-24. It gave
the same figures as without it (code 20, fc_error +0.201%) but took 21 minutes
16 seconds of wall time and 1270 CPU-seconds, against about 12 CPU-minutes
with ngspice's default sparse solver, run alone.

## Cause
Not found. The chip deck's matrix is small (one filter, its calibrator and the
logic through d_cosim), where the default solver's cost is low, and each of the
many short time steps around the clocked switches pays KLU's per-step set-up.
This is a reading of the result, not a measured breakdown.

## Fix
None: the option was taken out again, and the chip run's CPU time stays in
signoff/pending (chip_cpu_time, ci_time).

## Later
With the OTA drawn as two halves (issue of the 500 kHz mode) the chip deck
holds about three times the transistors. On the first 14 us of run 1 at
typical (working tree on top of 28c0244), KLU took 86 s of CPU time against
110 s for the default solver, and 78 s with the extraction's coupling
capacitors under 0.1 fF left out. Run 1 of the chip bench now sets KLU.
