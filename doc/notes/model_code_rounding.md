# Model's calibrated cut-off out of its row at cold_high

## Seen
The clean-clone CI run of commit b9e8552 failed the project row model_cutoff
at cold_high with -4.11%, while the chip bench there calibrated to -2.01%.

## Cause
The row read the model's cut-off at its calibrated code, the largest code
below the replica's balance. At cold_high the balance sits at 17.99 (17.98
before the split), so the model took code 17, where the chip bench lands on
18; at typical the balance is 20.93 and the chip bench lands on 20. Offsets of
a tenth of a code decide which of the two codes the search ends on, and the
model does not resolve them.

## Fix
The row reads the cut-off at the balance itself, interpolated between the two
codes that bracket it (model_fc_balance_error_pct). The cut-off at the
model's code is still printed as model_fc_error_pct. The planted fault of the
switched capacitor moves the new figure by about -12% as it did the old one.
