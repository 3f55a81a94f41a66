# Output common mode 16 mV below vcm

## Seen
The first OTA had two W=2 L=1 triode devices on each side of its CMFB. A lone
OTA settled its outputs 13 mV below vcm at tt, 27 C, and the ladder driven by
the bias DAC at code 20 sat 16 mV below, close to the 20 mV start-up band.

## Cause
The loop gain of the CMFB was too low to hide the small current mismatch
between the PMOS loads and the NMOS output mirrors. Longer mirrors (W=16 L=2)
did not move the error, so channel-length modulation of the mirrors was not
the cause.

## Fix
The triode devices were narrowed to W=1 L=1, which raises their drop to about
70 mV and the CMFB gain with it. A lone OTA then sits within 6 mV of vcm at
tt 27 C, ss -40 C 1.62 V and ff 85 C 1.98 V (operating points only).
