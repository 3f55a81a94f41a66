* ==============================================================================
* ota.spice  The OTA as two identical halves
* ==============================================================================
* Each half is the drawn cell ota_half, every device at half the width of the
* whole OTA. With full high both halves run (1 MHz mode). With full low the
* second half's tail, loads, followers and common-mode loop are off, so Gm
* halves at the same current density and overdrive, and the bias DAC's codes
* carry over (500 kHz mode). The first half's switch is tied on, so that the
* two halves stay alike in every device and parasitic. The halves share the
* common-mode loop's error node z, so that the off half's Miller capacitors
* keep the loop's phase margin in the 500 kHz mode.

.subckt ota inp inn outp outn senp senn vcm pbias nbias full vdd vss
xh1 inp inn outp outn senp senn vcm pbias nbias vdd z vdd vss ota_half
xh2 inp inn outp outn senp senn vcm pbias nbias full z vdd vss ota_half
.ends ota
