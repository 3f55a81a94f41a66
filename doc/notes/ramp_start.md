# Supply ramp that did not start from zero

## Seen
ngspice printed "vdd: dc value used for op instead of transient time=0 value"
for the chip transient, whose supply, bias and references were given both a
DC value and a PWL ramp from zero.

## Cause
Where a source has a DC value, ngspice solves the transient's first point with
it, so the transient started from the full supply and then stepped to the
ramp's zero.

## Fix
The transient deck of run 1 gives the ramped sources no DC value. The
operating-point decks keep them, because they must solve at vdd.
