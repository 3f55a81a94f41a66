# Cut-off 10% low after the OTA and replica changes

## Seen
The first chip run at tt with the new OTA and the two-OTA replica calibrated
to code 18 with fc_error -9.97%, ripple 1.66 dB and gain -7.18 dB.

## Cause
Two effects added. Each replica OTA now sees 125 mV, so its large-signal Gm
is within about 1.4% of its small-signal Gm instead of 5.5%, and the replica
balanced C_sc at a Gm 4% lower. The new OTA's DC gain had also fallen from
35 dB to 29.5 dB, which lowered the ladder's cut-off at a given Gm and its
pass-band gain. The ripple figure follows the cut-off, because at -4% the
prototype itself already shows 0.97 dB below 1 MHz.

## Fix
The tail, loads and DAC pbias diodes went to L = 2 and the triodes to 3/2.5
(DC gain 31.9 dB at tt), and C_sc was raised from 9.31 to 10.0 pF so that the
replica balances near code 20 with the cut-off about 1% high.
