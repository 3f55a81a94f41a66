# Planted layout fault that did not build

## Seen
The first layout fault tied pair device MP1's well taps, and then its whole
row, to inp instead of inn. The faults check failed it as no catch, because
layout/ota.tcl itself refused to build ("no track for inn", then "column inn
joins 1 tracks").

## Cause
The script checks that every net it routes has a track and that every column
joins at least two, so a net slip in one row stops the build before LVS.

## Fix
The fault is now a missing via1 between each n-well tap and its bulk track
(tests/faults/well_tap_via.patch). The script builds, DRC has nothing to
refuse, and LVS finds the pair's bulks open.
