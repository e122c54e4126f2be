# The split sampling cap's second plate moved in the gaps

## Failure

The first cut of the split sampling cap drove the integrate-only share's plate l_ini to vag through
a transmission gate with xlini's gates swapped (on whenever xlini was off), to spare a decode net.
All three phase runs at tt then stopped with 'timestep too small' at a clock edge inside integrate
(signoff sim phase1..3 at tt, 2026-12-24 04:49-05:16 UTC: phase 1 at 1.637 ms, phase 3 at 1.676 ms,
phase 2 at 2.496 ms; clocks 196, 201 and 306 of 324, 327 and 459). The analyzer bench, whose input
sits at vag, saw nothing: there the plate moves from vag to vag.

## Cause (by analysis: these stops were not traced)

The swapped gate moves l_ini at the fall of its sampling phase, in the gap, where xcin's plate waits
for the next phase. In analyzer mode r1 stays on s1, and in that gap s1's island floats with OTA1
open loop (cn1 open, ug1 not yet closed): the plate's step (up to the integrate-only share times
T.v2, 14 fF times 100-200 mV) moves s1 by tens of mV and drives the open-loop output toward a rail.
The state survives (CA's bottom plate floats too), but the output's swing into the rail and its
recovery are a stiff event at the edges where the runs stopped, and the recovery eats φ1's settling.
Whether it caused these stops is not shown: the next runs, with the fix, stopped too, at a comparator
edge (notes/test-mode-edge-breakpoints.md).

## Fix

l_ini follows xcin's plate timing: to vag through xlvgi on t_lvg (as xlvg), and through xlaxi on
t_lax, which holds it at vag while xcin samples the ramp input. No plate moves in a gap.
