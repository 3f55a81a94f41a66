# Cut-off low in the 500 kHz mode

## Seen
The model bench in the 500 kHz mode (python3 benches/model.py --bw, working
tree on top of 28c0244, before the cell on VL) put the cut-off 7.8% under
500 kHz at the replica's balance at typical and 11.1% under it at fs 85 C
1.62 V with high MIM. The 1 MHz mode of the same tree gave -1.75% and
-3.87%. The model agreed with a transistor AC of the filter within 0.2% in
both modes, and the calibration reached the same code in both, so the error
lay in the ladder and not in the replica or the switched capacitors.

## Cause
Gm, the output conductance and the switched conductance all halve with full
low, but the OTAs' excess phase does not. The ladder's VL node had no gneg
cell, because at 1 MHz the phase lag of Gm (a delay near 4.7 ns at typical,
about 0.03 rad at the cut-off) offsets the loss of the node (1/A0, about
0.036). At 500 kHz the same delay gives half the phase, so the loss wins and
the pass band droops before its edge, which moves the 0.5 dB point down by
some 6% more than at 1 MHz. In the model at typical, doubling every OTA's
delay in the 500 kHz mode brought the cut-off at code 20 from 456.8 kHz to
489.8 kHz, against 971.5 kHz at 1 MHz.

## Fix
One gneg cell across VL (xgl in spice/filter_core.spice) is biased only with
full low, and the model counts it on VL in that mode and as an off cell at
1 MHz. With it and the ladder's capacitors trimmed 3% smaller, the model
bench gives the cut-off errors at the balance below (python3 benches/model.py
with each corner's settings, with and without --bw, working tree on top of
28c0244).

| Corner | 1 MHz mode | 500 kHz mode | fc_agree_pct, worst of both modes |
|---|---|---|---|
| tt 27 C 1.8 V | +1.16% | +1.22% | -0.19% |
| fs 85 C 1.62 V, high MIM | -0.96% | +0.82% | -0.10% |
| ss -40 C 1.62 V, high MIM | +1.60% | +1.57% | -0.19% |
| ff 85 C 1.98 V, low MIM | +1.23% | +1.02% | -0.10% |
| sf -40 C 1.98 V, high MIM | +2.25% | +3.41% | -0.22% |
