# The chip bench's offset check under mismatch in the 500 kHz mode

## Seen
`make mismatch BW=1 SAMPLES=30 JOBS=5` on commit 6c89d3f (2026-12-26): the
nominal run calibrated, and seeds 1 to 4 each stopped at the chip bench's
check that run 1's operating point and run 2's drew the same mismatch, for
example seed 1 with offsets of 11.466 and 11.525 mV against the 1 uV that
the check allows. The run was stopped there, with no seed finished.

## Cause, in part
The two operating points are in different modes. In run 1 the search logic
is cosimulated, and at the operating point, in reset before any clock edge,
its bw_q is 0, so full is high and every OTA half is on (run1_op_nodes.txt:
xchip.full 1.80 V). Run 2 holds the logic by static stand-ins that tie bw_q
to bw, so its operating point is the 500 kHz mode's (xchip.full 5 nV).
Without mismatch the two offsets are both zero (4e-12 and 2e-11 V at
typical), which is why the five corners and the crossings pass the check;
with mismatch each mode has its own offset. The check itself is right: it
compares two states that are not the same. The fix tried below shows that
this is not the whole cause.

## Fix tried, not kept
Run 2 first solving its operating point with vbw at 0, the state of run 1's,
then setting vbw back to vdd for the AC: on a copy of seed 1's run folder
(the same header, seed and node file) that operating point gave -5.321 mV,
against 11.466 mV for run 1's in the same mode, and the AC gains moved by up
to 0.18 dB at the reset code and 0.25 dB at the held code against run 2 as
it stands. So the two decks do not reach the same operating point under
mismatch even in one mode, and the mode is not the whole cause. Why was not
found: a second DC operating point of the ladder under mismatch, or draws
that differ between the decks in the 500 kHz mode, are the two readings
left; the ten seeds of the CI's 1 MHz mismatch row pass the same check
within 1 uV. The bench was left as the clean-clone CI of commit 57d37b9
passed it. chip_bw's offset_mv, printed from run 1, is the 1 MHz mode's
offset, because run 1's operating point is in reset.
