# Gain-factor law off by up to 1.3%, and by 4.9% in cut-off at hot_low

## Seen
With the DAC's base held at its drawn 19 units, the law's residual reached
-1.3% at code 0 at typical and the fit put gamma at zero. At hot_low the
model's cut-off at code 63 was 4.9% above the transistors'.

## Cause
The DAC's current ratio across codes is not (19 + code) / 39: the mirrors'
drain voltages make it behave as a base of about 24.6. At hot_low the pair
nears triode from code 20 up (Vsd 0.44 to 0.50 V), and Gm falls below a law
that knows nothing of the drain.

## Fix
The base is a fitted parameter, and the law is bounded by the pair's
saturation: a smooth minimum of 1 and Vsd / Vdsat, with Vsd from the OTA
bench's operating point at each code and Vdsat growing as the square root of
the current. The residual is 0.03 to 0.10% rms at the five corners, and the
worst agreement is +1.72% (hot_low, code 63).
