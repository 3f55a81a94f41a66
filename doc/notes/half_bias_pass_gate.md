# Half cell's bias switch as a single PMOS

## Seen
With one PMOS passing pbias to the half's tail and loads, Gm at code 63 was
45.1 uS at typical against 58.8 uS for the whole OTA of the same total size
(benches/ota.sp, schematic). pb sat 40 mV above pbias.

## Cause
At high codes pbias is only about 0.6 V above ground, so the PMOS pass device
with its gate at 0 V is barely on. pb carries no DC current, and the off
pull-up's leakage was enough to lift it.

## Fix
Both bias switches are transmission gates (MXP with MXPN, MXN with MXNP).
Gm is then 58.9 uS at code 63 and within 0.3% of the whole OTA at every code.
