# CM loop margin in the 500 kHz mode with a z node per half

## Seen
With each OTA half pulling its own error node z to vss when off, the
common-mode loops lost phase margin in the 500 kHz mode instead of gaining
it. On the schematic (benches/cmfb.sp, working tree on top of 28c0244) the
worst loop, V3 at code 0, fell from 62.6 to 49.8 degrees at cold_high and
from 67.2 to 55.4 degrees at typical.

## Cause
The sinks and their Miller capacitors form a two-stage loop. Its unity gain
is set by the detector's transconductance over the Miller capacitance, and
its second pole by the sinks' transconductance over the node capacitance.
Turning one half off halved both the detector's transconductance and the
Miller capacitance, so the unity gain stayed put, while the second pole
halved with the sinks against an unchanged node.

## Fix
The two halves share z as a port of ota_half. The off half's Miller
capacitors stay on the loop, so the unity gain halves with the second pole.
Its sinks are cut by a switch in their sources (MXK) rather than by pulling z
low. The worst margin in the 500 kHz mode is then 68.6 degrees at cold_high
and 74.8 at typical, above the 1 MHz mode's.
