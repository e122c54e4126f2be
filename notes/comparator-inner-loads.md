# The StrongARM's inner nodes stopped a run at fast_hot

## Failure

The analyzer bench at fast_hot (BQ1 as analyzer, 2026-12-24 00:00 UTC) stopped with 'timestep too
small' at 101.66 us, 7 ns after a fall of clk: p1 had fallen, cmpclk risen, and the StrongARM was
deciding on A.v1 about vag. scripts/osdi_trap.c (build/osdi_trap.so) showed Newton's iterates at
the latch outputs outp and outn at -4 and 23 V, cmpclk at 5 V, and from there every node of the
deck. The same deck at tt and slow_cold, and a copy with other switch sizes at fast_hot, ran.

## Cause

The StrongARM's inner nodes (ts, dp, dn, outp, outn, ckb) had 2-3 fF of estimated wire on top of
their junctions; PSP has no voltage limiting in Newton, and a regenerating node with that little
capacitance lets an iterate run away inside a step (as the clock generator's Schmitt triggers did,
notes/clkgen-schmitt-newton.md).

## Fix

5 fF of estimated wiring on each of them, equal on both sides of each pair, as on the comparator's
other small logic nodes: the same deck then ran past 102 us (scratch copy, fast_hot).
