# Test mode: runaway iterates at the edges after each clock edge

## Failure

With the test phases' Newton stall mended (notes/test-mode-newton-abstol.md) and a 50 ns maximum
step, phase runs at tt still stopped with 'timestep too small' at clock edges: phase 1 at 144.6 and
336.0 us, phase 3 at 519.6 and 1,343.9 us (signoff sim, 2026-12-23). Each stop came 5-20 ns after a
clock edge.

## Cause

osdi_trap (scripts/osdi_trap.c) on phase 1's run: at 336.048 us, 16 ns after the clock's fall, the
gap delay's Schmitt trigger (d2) regenerated within a step that had grown after the clock's own
breakpoints; its output's iterates went to 8.7, 29 and 69 V and its stack nodes to 11-17 V. The
kit's PSP has no voltage limiting and ngspice retries a failed step from the last iterate, so the
run never recovered (notes/clkgen-schmitt-newton.md). Earlier runs showed the same at the
StrongARM's regeneration and at the mux's gate nets.

## Fix

The phase benches add a source on a node of its own whose corners are breakpoints every 3 ns for
30 ns after each clock edge (benches/phase.py, edge_breakpoints). ngspice restarts each breakpoint
with a short first-order step, so the regenerating edges inside that window are taken in short
steps. It adds no signal to the circuit. The mux's gate nets carry 5 fF wiring estimates, as the
clock generator's and the comparator's small logic nodes do.

## Result (partial)

With the breakpoints (signoff sim at tt, 2026-12-23 15:33-16:05 UTC): phase 2 ended (257 clocks);
phase 1 stopped at 1,578.4 us and phase 3 at 1,726.9 us (clocks 201 and 221), each about 250 ns
after a clock edge, outside the breakpoints' window, where an OTA's iterates ran away within a 50 ns
step (as at 523.7 us in an earlier run: BQ2's and BQ3's first OTAs, the mirror nodes going to 3 V
and then to hundreds of volts within ten iterations). Not mended yet: the next attempt is the OTAs'
internal nodes (their currents are 0.1-0.5 uA, so a step that moves the output by tens of mV swings
the cascode and mirror nodes from one exponential region to another).

## Since (2026-12-24)

The OTAs' internal nodes carry wire loads (notes/ota-internal-node-runaway.md) and the Schmitt
triggers 40 fF (notes/clkgen-schmitt-newton.md). A 40-clock segment of phase 2 at tt then ran at
a 50 ns maximum step without the forced breakpoints, and a 120-clock segment too, at 3.81 CPU s a
clock against 4.13 with them; the phase benches set none now (notes/sim-cost-per-clock.md). Phases 1
and 3 have not been run without them.

## Again without breakpoints (2026-12-24, split sampling cap)

With the split sampling cap in place, phases 1 and 2 at tt stopped with 'timestep too small' at
0.461 and 0.535 ms, while A held (signoff sim phase1..3 at tt, 05:17-05:27 UTC; phase 3 ended and
counted 97). osdi_trap on phase 1's deck (TRAP_LIMIT 20, no cap on the records): in every clock the
iterates at cmpclk's rise reached 20-80 V on cmpclk and on the kit NOR gates' stack nodes in mux3,
and recovered; at 461.046 us, a comparator edge, the StrongARM's latch nodes and its clock delay went
to hundreds and thousands of volts and every device of the IP followed. The forced breakpoints are
back: ten, 3 ns apart, after each clock edge (benches/phase.py, BKPTS).
