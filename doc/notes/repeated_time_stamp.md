# Chip bench stopped on a repeated time stamp

## Seen
The chip run at cold_high stopped in the wave-file reader with "scale
1.53760000e-05 does not rise from 1.53760000e-05".

## Cause
Near a clock edge ngspice cut its step below 1e-13 s, and wrdata's default of
eight digits printed neighbouring points with the same time.

## Fix
The chip decks set numdgt=12. The reader still refuses a scale that does not
rise, because equal stamps would hide real data faults.
