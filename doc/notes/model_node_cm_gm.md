# Model cut-off 5 to 8% off at codes 0 and 63

## Seen
The first model bench at typical agreed with the transistor AC of the filter
within 0.6% at codes 20 and 21, but gave +5.5% at code 0 and -7.5% at code 63.

## Cause
The ladder's nodes do not sit at vcm: their common mode moves from -53 mV at
code 0 to +33 mV at code 63 (the static node common-mode error of the lvt
mirror and loads). The CMFB's sense triodes degenerate the output mirrors, so
Gm follows the output common mode, by -5.8% for -53 mV at code 0 and +5.6%
for +33 mV at code 63 on the OTA bench. The input common mode moves Gm less
than a tenth as much. The OTA bench holds its outputs at vcm and never sees it.

## Fix
The model bench finds each node's common mode at every code from an OTA whose
crossed inputs come from its own outputs (with a gneg cell for V1 and V3,
alone for VL), measures Gm's sensitivity to the output and input common mode
at the characterised codes, and the model gives each OTA its Gm at the common
mode of its own nodes. Agreement at typical went to -0.10% and +0.27%.
