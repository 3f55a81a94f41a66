# Search logic dead after an operating point

## Seen
A deck that ran `op` and then `tran` in one ngspice process left the code at
20 and never raised done. ngspice printed "This VVP simulation has already run
and can not be reused".

## Cause
Icarus runs inside d_cosim once per ngspice process. The first analysis
starts it, and a later transient finds it finished.

## Fix
The chip bench solves run 1's operating point in an ngspice process of its
own, on the same deck, and runs the transient in a second process. Run 2 holds
the code with static sources, so its AC and noise analyses do not need the
logic.
