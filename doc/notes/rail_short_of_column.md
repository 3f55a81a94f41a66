# Tap rail short of its vss columns

## Seen
With the CMFB triodes at W/L 4.2/1.75 (Recorded runs, Sec. 31), the first
redraw passed Magic's DRC but failed sign-off's LVS: two devices at the left
of the MR and MC rows reached the rest of their net only through the
substrate. Every chip run on that extraction stopped at its first operating
point with a singular matrix.

## Cause
A row's tap rail was drawn only across the row's own diffusion. The shorter
fingers made the MR and MC rows about 20 um wide, so their vss rails ended
inside the vss columns at x = -10.5 and 10.5 um and no via joined them. The
rails and the triodes' sources were left on a floating m2 stub, which the
extraction kept as a net of its own, tied to vss only by the p-tap.

## Fix
The row procedure stretches a rail to the vss columns inside its span, as it
already did for every other track. LVS then matched and the chip bench ran.
