# Solver options of the common-mode decks

## Seen
With both modes in cm_static.sp (384 operating points: two modes, three vcm
and 64 codes) the deck took 541 s of CPU time at typical under `signoff sim
signoff/filter.toml cm_static --corner typical --samples 0` on 2026-12-26,
with other runs beside it. Its log shows dynamic gmin stepping for every
operating point: the direct Newton run fails from no start.

## Cause
Four operating points of the deck were run alone with other options. The
direct Newton run failed with itl1=1000 as well, and a dc sweep of vcm and
code bit 0 needed gmin stepping at every point even from the point before,
so each operating point pays for a failed direct run (itl1, 100 iterations)
and then a gmin-stepping run. `noopiter` starts gmin stepping at once, and
KLU solves each iteration faster than Sparse 1.3. On 16 operating points:
5886 iterations and 35.9 s of CPU (setup included) with the defaults, 4536
iterations and 26.3 s with `noopiter klu`, with every printed figure equal
to the last digit. gminfactor=100 saved a little more (25.4 s) and was not
taken, because it changes the stepping that every corner relies on.

## Fix
cm_static.sp and cm_recover.sp set `.options noopiter klu`. At typical,
with other runs beside them: cm_static 541 s to 312 s, cm_recover 150 s to
63 s of CPU, every printed figure equal. cmfb.sp was tried the same way and
took longer (102 s to 153 s, beside other runs) with its phase at unity gain
moved in the seventh digit; it keeps its defaults. The chip bench's run 3
needs Sparse 1.3, because ngspice's .noise refuses KLU.
