# Low DC state from a saturated CM reference triode

## Seen
The first cut of the common-mode loop fed its detector from pbias, so the
detector current followed the code. At fs, 85 C, 1.62 V with high MIM, code
63, the ladder's operating point and the transient from either rail settled
with every node near 0.17 V (cm_recover and a copy of cm_static on the
schematic OTA). The sinks carried 47 uA a side while the loads gave 43 uA.

## Cause
With the nodes low, TA1 and TA2 are off, na rises to vdd and MB's gate is
driven hard. MB's current is then limited by TB1 and TB2, which leave the
triode region and saturate. At code 63 and high temperature their saturation
current was no more than MPZ's, so z floated high and the sinks held the
nodes down, the wrong sign. The detector current had grown 4.3 times from
code 0 to code 63 while the triodes' saturation current stayed fixed.

## Fix
The detector current comes from MQ, an nfet_01v8 gated by vcm like TB1 and
TB2, mirrored by MPQ to MPA and MPZ. Its W/L is 0.3 of the reference pair's,
so the triodes carry 0.3 of their saturation current and drop about 0.16 of
their overdrive at every corner and code. The low state is gone from both
rails at the 18 corners run (five locked and 13 crossings, schematic).
