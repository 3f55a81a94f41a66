# Start-up common mode outside the band at cold_high

## Seen
On the extracted OTA at sf, -40 C, 1.98 V with high MIM, V1's common mode was
still -22.6 mV from vcm at reset release, outside the 20 mV start-up band. The
chip bench used to report this as a start-up of about 10 us, which met the
10 us limit only because the window ends there.

## Cause
The node common mode moves by about +0.21 mV/C. The loads carry 6% more than
half the tail to offset the lvt mirror's Vds error, and the CMFB gain that
turns that into common mode changes with temperature. Each gneg cell also
sinks a little current from its node.

## Fix
The loads went from 68 to 68.6 um, which raises every node by about 9 mV.
The chip bench now stops with an error when a node is still outside the band
at reset release, so such a start-up can no longer pass as 10 us.
