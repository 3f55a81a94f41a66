# Chip bench hung in run 2

## Seen
The clean-clone CI run of commit be207c0 stopped making progress: at
slow_cold, run 2's ngspice had used no CPU for half an hour and waited on a
futex, after printing "This VVP simulation has already run and can not be
reused" four times. Four earlier CI runs had passed the same deck.

## Cause
Runs 2 and 3 hold the code with static sources, but their netlist still held
the search logic's d_cosim instance. Each of run 2's operating points and AC
analyses met Icarus already finished, and once that left ngspice waiting
forever.

## Fix
Runs 2 and 3 put a stand-in for sar_logic in the deck (benches/chip.py,
HELD_LOGIC), with every output held low through 1 Mohm as the logic's are at
reset, so no d_cosim runs in them. Run 1 keeps the logic.
