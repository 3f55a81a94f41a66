# Chip bench stopped by the sign-off time-out

## Seen
The clean-clone CI run of commit 4a8a76d ended SIGNOFF FAIL with 17 of 23
rows failed: every chip-bench run under `signoff run signoff/filter.toml`
stopped early, and its run1.log held only ngspice's start-up lines.

## Cause
signoff runs the chip bench at five corners and ten mismatch samples, eight
at a time, and stops each command after the bench's time-out, 20 minutes
unless the bench sets another. One chip run alone takes 9 to 28 CPU minutes
on this machine, and eight at once take longer each.

## Fix
The chip bench in signoff/filter.toml sets minutes = 60, and benches/chip.py
gives ngspice an hour of its own. The CI run of commit d079ba3 then finished
every chip run, in 4749 s for the whole of CI.
