# Wrong comparator decisions in the chip transient

## Seen
In the whole chip the search went to code 63 with cal_fail at tt, 27 C, and to
codes 11 and 15 at ss, -40 C, 1.62 V. At the strobes the hold voltage had the
right sign and size (for example -40 mV at trial 12), yet the comparator kept
its previous output. The same cell decided correctly on its own bench and in a
replay of the recorded inputs and strobe with a 10 ps step.

## Cause
The chip deck sets xtrtol=7 to halve its run time. The StrongARM's latch nodes
carried only 2 fF, so they regenerated within about 0.1 ns, faster than that
time step control resolved, and the simulated race was decided by the
integration error rather than the input. With the tolerance at 1, or with a
tighter chgtol, the same deck decided every strobe correctly.

## Fix
The latch nodes carry an estimated 15 fF each (drain junctions, buffer gates
and wire), which slows the regeneration to what the transient resolves. The
replayed case and the chip at ss then decide every strobe correctly at
xtrtol=7. The tail was also made W=1 L=0.5 (from W=4 L=0.15) while this was
traced, so the input pair integrates for longer before the latch fires. The
chip bench prints wrong_decisions, the strobes whose decision disagrees with
the sign of the hold voltage by more than 1 mV.
