# Contact straps beside the shortest gates

## Seen
The first drawing of the half cell's switch rows failed Magic's DRC in the
script with two m1 spacing errors (met1.2), one at the inverter device of each
row (MXIP and MXIN, L = 0.15 um).

## Cause
The row procedure strapped every source and drain contact on m1 0.36 um wide.
Contacts on either side of a 0.15 um gate are 0.44 um apart, which left 0.08 um
between their straps against the 0.14 um that the kit asks.

## Fix
A row with a gate shorter than 0.5 um draws its straps 0.23 um wide, with a
0.32 um m1 pad under each via1 so that m1 still encloses the via. Each gate
contact also gets a 0.33 um poly pad, which a 0.15 um gate cannot give it.
Magic's DRC then reported 0 errors and sign-off's drc passed.
