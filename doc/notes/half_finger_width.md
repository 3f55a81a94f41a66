# Static common mode of the first half-cell drawing

## Seen
The first drawing of ota_half kept the whole OTA's finger counts at half the
finger width (loads 8.125 um, tail 6.5 um, mirrors 6 um, CMFB triodes 1.05 um,
sinks 0.5 um). At cold_high (sf, -40 C, 1.98 V, high MIM) with vcm at 1.25 V and
code 0, benches/cm_static.sp put the ladder's common mode 20.8 mV below vcm on
the extraction, against 4.6 mV on the schematic, in both modes. The whole OTA
had given 5.8 mV at the five corners.

## Cause
The narrower fingers shift threshold and output conductance of the loads, tail,
mirrors and triodes unlike the schematic's single devices. At that corner the
loads barely exceed the mirrors, so the balance is sensitive to their ratio:
merging the fingers of one group at a time in the extracted netlist moved the
figure to 144 mV (loads), 3.9 mV (tail), 9.1 mV (mirrors) and 11.5 mV (CMFB
triodes).

## Fix
The half keeps the whole OTA's finger widths with half as many fingers, and
its detector source is two 0.6/16 devices in series. The mirror row gained a
tap rail on its upper side for the taller fingers (Magic LU.2). The figure is
5.7 mV at that point on the extraction (commit ca95be7).
