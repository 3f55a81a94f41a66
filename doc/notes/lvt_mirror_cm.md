# Output common mode 100 mV low with lvt mirrors

## Seen
With the mirror devices changed to nfet_01v8_lvt 48/1 and the CMFB triodes to
W/L 4 to recover the pair's headroom at hot_low, a lone OTA closing its own
CMFB loop settled 100 to 136 mV below vcm (tt, fs 85 C, sf -40 C), against
3 mV before. With loads of L = 2 against a tail of L = 1 it reached 340 mV.

## Cause
The mirror's diode sits near 0.45 V and its output at vcm, so the output
device carries more current than the diode by its Vds difference times its
channel-length modulation. The lvt device at L = 1 has a large one, and the
short triodes left little degeneration to hold it. The triode CMFB moves the
output by only about 8 mV for each 1% of current it must take back. Loads of
another length than the tail add their own ratio error.

## Fix
Triodes of W/L 1.2 (3/2.5) keep enough degeneration, and the tail, the loads
and the DAC's pbias diodes are all drawn at L = 2 so that they keep their
ratio. The ladder's nodes then sit within -20 to +11 mV of vcm at code 20 over
tt, fs 85 C and sf -40 C (doc/runs.md, Sec. 4).
