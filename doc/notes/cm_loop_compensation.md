# CM loop: windup with a grounded capacitor, oscillation without it

## Seen
With the error node z compensated by 0.85 pF to vdd, the loop showed at
least 64 degrees of phase margin, but from the rails it recovered slowly or
not at all. At sf, -40 C, 1.62 V, code 0 from vdd, the common mode stayed
45 mV above vcm for 7 us. At code 63 from vss the nodes swung between 0.8 V
and vdd with a period of about 6 us. With 75 to 200 fF on z the loop was
unstable at code 63 (phase margin from -27 to 18 degrees).

## Cause
The sinks can take over 100 uA, so a start from either rail overshoots and
drives z to a rail. The detector then recharges 0.85 pF with the small
current of its linear range, and in the meantime the loads lift the nodes
back into the region where the later OTAs' pairs starve. A small capacitor
on z leaves two high-impedance poles, z and the output, near each other.

## Fix
The capacitor moved to the sinks' gate-drain path: 0.2 pF of MIM from each
output to z (Miller). The output then slews at the detector's current over
the Miller capacitors and z stays near its operating point, and the output
pole splits away from z. Phase margin is at least 67 degrees at the 18
corners, and every node returns to its static value within 0.02 mV in 10 us
from either rail at codes 0, 20 and 63 (schematic OTA). The ladder
capacitors were cut by 0.33 pF a side per OTA output for the Miller
capacitors and the detector gates.
