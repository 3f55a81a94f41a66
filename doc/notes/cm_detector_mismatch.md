# CM detector offset over mismatch seeds

## Seen
The first cut that met the static common-mode row at every corner gave a
static node common mode of 15 mV rms over 16 fixed mismatch seeds at code 20
(typical, schematic OTA), with one node at -38 mV.

## Cause
A triode detector converts the common mode into current with a
transconductance of only about I / (vcm - Vth), so any mismatch between its
two branch currents is referred to the common mode multiplied by about
0.8 V. Its current sources (pfet W/L 16/4 at pbias) mismatched by about 1%,
and MA and MB, with only 0.08 V across the triodes, by about as much again.
Each node also settles at the lowest of its OTAs' detector thresholds,
because each OTA's loop has high gain and its sink can only pull down.

## Fix
MPQ, MPA and MPZ are pfet_01v8_lvt W/L 12/20 at about 0.4 V of overdrive,
the triodes 1/16 and MA, MB 12/3, with 0.16 of the triodes' overdrive across
them. The spread fell to 4.3 mV rms, worst 10.0 mV, over 24 seeds (schematic
OTA). A smaller set of the same ratios (6/10, 0.5/8) gave 7.0 mV rms and was
not kept. Reducing it further would take several times the devices' area.
