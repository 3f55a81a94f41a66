# Held-code AC in a second DC state at sf -40 C 1.62 V

## Seen
make crossings at sf, -40 C, 1.62 V with typical MIM (circuit of commit
b7d85ae, unmerged extraction, session of 2026-12-24) stopped with "gain
curve: never 0.5 dB under DC below 2e+06 Hz". The search had ended at code 15
with done high and cal_fail low, and the tone in run 1 came through at the
expected level (138 mV peak to peak at the output). Run 2's AC at the reset
code 20 was normal (-6.39 dB at 1 kHz), but at code 15 the gain was -48.2 dB
at 1 kHz and flat.

## Cause
The operating point under run 2's AC at code 15 was a second DC state: every
ladder node near vdd (V1 1.564 V, VL 1.594 V, outputs 1.598 V) with the pair
tails of the later OTAs at 1.60 V, so their pairs are off and each OTA's
output, which is the next one's input, stays high. ngspice solves each AC's
operating point afresh; at code 15 its direct Newton run failed, and both
gmin stepping and source stepping (gminsteps=0, a rerun of the same deck)
ended in that state. A .nodeset of the six ladder nodes at vcm did not
change it. Run 1 never reaches the state, because its supply ramps from zero
at the reset code and the code then moves with the ladder already at vcm.

## Fix
run1_op now prints every named node of its operating point at the reset code,
and run 2 sets them all as .nodeset; its AC at code 15 then gave -6.40 dB at
1 kHz. Within run 2 the noise analysis's own operating point still fell into
the second state (its gain from input to output was 0.0039 at 1 kHz), in
whichever order it came. So run 2 now prints the held code's operating point,
and the noise runs in a process of its own, run 3, with the code held by
static sources and that operating point as .nodeset; there its gain was 0.479
at 1 kHz, as the AC's. The bench also fails where the AC gain at the held
code differs from run 1's tone gain, or the noise run's gain from the AC's,
by more than 1 dB, so a run in the other state cannot pass unseen.

The state itself is a property of the circuit: a glitch that lifts the
ladder's common mode near vdd at low supply and cold could hold it there. No
run here has shown the chip enter it from a supply ramp; the start-up row
covers the ramp at each corner run.
