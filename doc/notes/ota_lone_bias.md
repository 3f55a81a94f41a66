# Lone-OTA bench biased 13 to 20% low

## Seen
benches/ota_lone.sp, which signoff/ota.toml runs on the drawn OTA, gave Gm of
20.48 uS at code 0 at typical where benches/ota.sp, biased by the bias DAC
itself, gives 25.63 uS on the same schematic OTA.

## Cause
The bench copies the DAC's output diodes to make pbias, but its pbias diodes
were still pfet_01v8 8/1 after the DAC's had become 16/2 with the move of the
bias devices to L = 2. The shorter diode sits at a lower Vsg, so every
pbias-gated device of the OTA ran 13 to 20% below the DAC's current.

## Fix
The bench's pbias diodes are 16/2 as in the DAC. A copy of the bench with
that size agreed with the DAC-biased Gm within 0.2% at typical.
