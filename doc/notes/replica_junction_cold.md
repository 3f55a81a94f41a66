# Replica junction over its row at cold_high

## Seen
The clean-clone CI run of commit d079ba3 ended SIGNOFF FAIL on one row of the
circuit: replica_junction, 0.262 V at cold_high (sf, -40 C, 1.98 V, high
MIM) against the project row's 0.25 V. The other four corners stayed under
it. make sim at the same corner gave the same figure (the run is
deterministic), and its wave file showed where it comes from: 0.233 V of
static bias at the calibrated code 18, about 0.255 V while the search holds
its first trial code 32, and a rise of both replica tails by about 7 mV for
some 250 ns after each code change.

## Cause
Each pair device's source sits Vsg of the lvt pfet minus Vgs of the nfet_01v8
follower above its input. That difference is largest where the PMOS is slow
and the NMOS fast, at -40 C, and it grows with the tail current, so with the
code. The ladder's own devices reach 0.235 V there over the tone.

## Fix
None yet. Lowering the source (a longer or more lightly biased follower, a
smaller pair overdrive) takes the same volts from the pair's headroom at
hot_low, where the pair already keeps 50 mV only up to code 37. The row stays
open in signoff/pending with its figure.
