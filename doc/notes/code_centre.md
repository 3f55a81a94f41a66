# Calibration centred at code 30 instead of 20

## Seen
The first chip run at tt, 27 C calibrated to code 30, and the filter's
cut-off landed 7.7% high, while at the reset code 20 it sat 2.5% low.

## Cause
At code 20 the replica's Gm at 250 mV was 36.4 uS against f C_sc = 40 uS. The
large-signal ratio was 0.89 rather than the 0.97 planned, because the pair
device carrying the larger current came close to triode against its mirror
diode, and the DAC's units ran 3% below 5 uA.

## Fix
The mirror devices were widened to W=16 and the followers to W=20, which lowers
the diode voltage, raises the pair's source and brings the ratio to 0.94 at tt.
C_sc was cut to 9.31 pF so that the replica balances near code 20, and the
ladder capacitors were scaled by 0.975 to put the cut-off at 1.01 MHz at that
code. The chip then calibrates to code 19 at tt with fc_error -0.61%.
