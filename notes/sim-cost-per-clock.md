# Simulation cost: where a clock of the whole IP goes, and what each change did

Budget (architecture, Simulation cost): the whole IP at most 2 CPU s a simulated clock at tt, one
biquad with its clock generator and drivers at most 0.5; a 40-clock test-mode segment at most 3
(design review, R32). A clock
costs accepted points x Newton iterations a point x devices x about 4-5 us.

## Filter mode (tt, one thread, ngspice 45; earlier runs, kept for their lessons)

| change | CPU s a clock | points a clock | iterations a point |
|---|---|---|---|
| first cut: transistor phase decoders, trtol lowered to 1 by the XSPICE devices | 54-70 | 1,270 | 5.4 |
| switch decode in the logic, one kit inverter a net, KLU, xtrtol = 7, reltol 1e-4, 100 ns (scratch) | 13.0 | 655 | 6.0 |
| new clock generator, KLU, reltol 1e-3, chgtol 1e-13, 500 ns (scratch) | 2.5 | 109 | 5.9 |
| the gain bench's 258 clocks at those settings (signoff sim, 2026-12-23 08:34-08:50 UTC, loaded machine) | 2.49 | 122 | - |
| osc3 at tt, one biquad, 500 ns (signoff sim, 2026-12-23 23:14-23:22 UTC) | 0.74 | - | - |

About 45 points follow each clock edge within 30 ns (clock buffer, the two Schmitt triggers, the
logic's outputs through the switch inverters); the maximum step gives the rest.

## Test mode: a 40-clock segment of phase 2 at tt

`FUMEFILTER_SEGMENT=40` (benches/phase.py, run by scripts/study.sh from a signoff run folder of
phase2): from the clock that sees start, that is 4 clocks of reset, the trip (11-12 clocks) and the
hold that follows. Cost counted over the segment alone (ngspice's rusage at its start and end).
All scratch runs of 2026-12-23/24 UTC with this tree's netlists (OTA, bias and clock-generator wire
loads, 40 fF Schmitt caps); chgtol 1e-13 throughout; "breakpoints" are the bench's forced ones
after each clock edge (3 ns apart).

| reltol | max step | breakpoints a clock | CPU s a clock | points a clock | iterations a point | trip ends (clock) | trip level (mV) | hold drift delta (mV a clock) | run (UTC) |
|---|---|---|---|---|---|---|---|---|---|
| 1e-3 | 50 ns | 20 | 4.13 | 339 | 3.72 | - | - | - | 23:16-23:20 |
| 1e-3 | 50 ns | 0 | **3.81** | 267 | 4.56 | 11 | 9.35 | 1.002 | 23:58-00:02 |
| 1e-3 | 100 ns | 0 | 4.37 | 190 | 7.13 | 12 | 12.20 | 1.013 | 23:49-23:53 |
| 1e-3 | 250 ns | 0 | 5.12 | 146 | 11.06 | 12 | 12.23 | 1.012 | 23:23-23:27 |
| 1e-3 | 250 ns | 4 | stopped at 110.11 us | | | | | | 23:53 |
| 1e-3 | 500 ns | 0 | stopped at 110.14 us | | | | | | 23:54 |
| 1e-4 | 50 ns | 0 | 7.29 | 442 | 4.93 | 12 | 11.69 | 0.949 | 00:02-00:09 |
| 1e-4 | 100 ns | 0 | 7.57 | 363 | 6.34 | 12 | 11.69 | 0.948 | 00:05-00:11 |
| 1e-5 | 50 ns | 0 | 15.39 | 851 | 4.77 | 12 | 12.01 | 0.994 | 00:08-00:21 |
| 1e-5 | 100 ns | 0 | 17.62 | 774 | 5.84 | 12 | 12.02 | 0.994 | 00:11-00:25 |
| 1e-4, chgtol 1e-15 | 50 ns | 0 | 23.67 | 1,423 | 4.31 | 12 | 12.05 | 1.005 | 00:22-00:42 |
| 1e-3, 120 clocks | 50 ns | 0 | 4.78 (loaded machine) | 269 | 4.58 | 11 | 9.35 | 1.081 (over 108 clocks) | 00:33-00:44 |

The first row's run saved no figure of the trip (the segment's measure was still being written).
The trip level is A.v1 - vag in the first phi1 of the hold; delta is A.v1's mean change a clock
over the hold, where A runs its CDS clocks with its input plate at vag (the analyzer's own charge);
it grows over the hold in every run, from about 0.95 to 1.05 mV a clock. CPU time varies by about
8 % with the machine's load: the same 50 ns run with 10 fF instead of 3 fF on the OTA's nodes
(scratch, 00:25-00:29) took 4.12 s a clock for the same 267 points and 4.57 iterations a point.

## The segment again, with the analyzer idle while it holds

With the analyzer's clock-ordered switches, its idle hold, the OTAs' 0.15 pF compensation and the
bank's minimum switches (scratch runs through scripts/study.sh, 2026-12-24 01:54-02:15 UTC, sharing
8 cores with a whole signoff run; chgtol 1e-13, 50 ns, no breakpoints):

| reltol | CPU s a clock | points a clock | iterations a point | trip ends (clock) | trip level (mV) | hold step (mV a clock) |
|---|---|---|---|---|---|---|
| 1e-3 | 4.04 | 267 | 4.51 | 21 | 0.62 | 0.0033 |
| 1e-5 | 12.66 | 847 | 4.84 | 25 | 2.44 | 0.0037 |

The hold step (A's own charge while it holds) now agrees at 1e-3 with the 1e-5 run, within 0.0004 mV
a clock (0.03 % of a ramp step). The trip does not: it ends four clocks later at 1e-5, 1.8 mV
further from the threshold, because its end rests on threshold decisions within a few mV, which
reltol 1e-3 resolves to a few mV only (notes/comparator-reltol.md). That moves a count by about one
or two; the phase runs' convergence check of the count itself comes with the count runs. The cost
aim of 3 CPU s a clock stays missed: best 3.81 (above), 4.04 here on a loaded machine.

## Where the iterations go (100 ns, reltol 1e-3: 1,349 Newton iterations a clock)

A scratch shim counting the kit PSP's evaluations of one device per time point (a copy of
scripts/osdi_trap.c, not part of the project) on the 100 ns run: about 850 iterations a clock fall
within 30 ns after the two clock edges, at 6-10 iterations a point, most at 15-25 ns after each
edge, where the late phases rise, the logic's outputs switch every biquad's switches and the
comparator's clock falls; about 475 between the edges, at 6 a point. osdi_trap on the 250 ns run
(TRAP_LIMIT 5 V): every clock, iterates beyond 5 V, recovered, at the mux's kit NAND2/NOR2 cells
and transmission gates (to 500 V), the StrongARM (to 500 V), the biquads' inverters and the
analyzer's first OTA (to 500 V) within 15-40 ns after the clock's fall; the clock generator's
Schmitt nodes no longer appear. Between the edges only the internal node of the mux's kit NOR2 cells left the rails
by more than 0.1 V (about 330 iterations a clock); 2 fF on that node inside the kit cells (scratch)
left the cost unchanged (4.31 s, 190 points, 7.2 iterations a point), so it is not the lever.

Where a run stopped: 250 ns with 4 breakpoints a clock, and 500 ns, at 110.1 us, in the reset's
first clock, 0.6 us after the clock's fall. osdi_trap on the 500 ns run: in the first iterate of a
500 ns step BQ3's second OTA's mirror node reached 24 V and its output (out, joined to BQ1's input
by the loop-back switch) and its summing node 18 V; then NaN everywhere. An OTA whose output must
move hundreds of mV within one step cannot be held by a wire load: at 500 ns, 3 fF gives C/h = 6 nS
against the mirror's 4 uS. The wire loads bound the edges' iterates (the 40 fF Schmitt caps, at
steps of 1-2 ns), not those of long steps; 250 ns without breakpoints ran once and 250 ns with them
stopped, so no step above 100 ns is safe.

## Attempts on the test-mode budget (3 CPU s a clock)

1. Long steps without the forced breakpoints (the Schmitt triggers' runaway mended, so the
   breakpoints are no longer needed there): at 100 and 250 ns the points fall to 190 and 146 a
   clock but the iterations rise to 7 and 11 a point, and the cost to 4.4 and 5.1 s; 500 ns stops.
2. The forced breakpoints removed at 50 ns: 339 to 267 points a clock, 4.13 to 3.81 s a clock.
3. A bounded floating node inside the mux's kit gates (scratch): no change (above).
4. 10 fF instead of 3 fF on the OTA's six internal nodes (scratch, 50 ns): the same points and
   iterations a point; the OTAs' iterates at the switch edges are not bounded by a wire load.

Best: 3.81 CPU s a clock at reltol 1e-3 (50 ns, no breakpoints), against the 3 s aim: missed. At
the tolerances at which the study below finds the counts' figures agree, 15-24 s a clock. What is
left is the iterations at the switch edges (about 850 a clock) and the devices (about 830 MOS):
fewer devices that switch at each edge, and fewer points an edge, are the next levers, not longer
steps.

## Convergence study (the segment above)

- Maximum step: at reltol 1e-4 and at 1e-5, 50 and 100 ns agree (trip level within 0.02 mV, delta
  within 0.001 mV a clock). At 1e-3 they do not: at 50 ns the trip ended a clock early, 2.9 mV (one
  trip step) below the others.
- Tolerances: reltol 1e-4 with the configuration's chgtol 1e-13 reads delta 4.6 % low and the trip
  level 0.3 mV low against 1e-5; with chgtol 1e-15 it comes within 1.1 % and 0.04 mV of 1e-5. The
  charge tolerance, not reltol, limits these figures. reltol 1e-3 reads delta within 1 % of 1e-5
  but misplaces the trip by a clock at 50 ns.
- Against a tenth of the count's band (±10 % about 96 is 19 counts wide: about 2 counts; one
  count is A's ramp step r ≈ 1.3 mV): the trip a clock early at 1e-3 is one trip step of 2.9 mV,
  about 2 counts, at the edge; delta 0.046 mV a clock low at 1e-4 and chgtol 1e-13, over the
  128 + N ≈ 224 clocks of integrate and ramp, is about 8 counts, beyond it. reltol 1e-5 at chgtol
  1e-13 and 1e-4 at chgtol 1e-15 differ by 0.011 mV a clock, about 2 counts, at the edge; whether
  either is converged is not shown (no run at 1e-5 and chgtol 1e-15), and they cost 15-24 CPU s a
  clock.
- Settings kept in the phase benches: maximum step 50 ns (the cheapest step that ran; 100 ns ran
  too and costs more), no forced breakpoints (a 120-clock segment ran without them). The
  configuration's reltol 1e-3 and chgtol 1e-13 are shared by every bench and stay as they are;
  the phase counts at those settings carry the trip's one-clock uncertainty above.

The comparator's offset bench keeps reltol 1e-4 itself: at 1e-3 its offset moved from -3.25 to
beyond -12 mV (notes/comparator-reltol.md). osc1 at tt at 100 and 500 ns (reltol 1e-3): peak
140.09 and 140.08 mV, drift 0.141 % both: the oscillator benches take 500 ns. The whole-IP filter
figures (gain, swing, idd) have not been run at reltol 1e-4 nor at a second maximum step.

## Where a whole phase's points go (histogram, 2026-12-24)

../shared/tools/points-per-clock on the wrdata of phase 3 at tt without forced breakpoints (signoff
sim, 2026-12-24 05:17-05:46 UTC, split sampling cap; it ran to its end, count 97, 4.88 CPU s a
clock): 272 accepted points a clock (230-289). 110 of them lie within 30 ns after the two clock
edges (largest 2 ns bins: 15.5 points at the clock's rise, 11.0 at its fall, then 5-8 each at 8,
18, 20 ns and 6-20 ns after the fall: the phases' edges, the logic's outputs, the comparator's
regeneration); 162 lie between the edges, where the 50 ns maximum step alone sets 154. So the
maximum step, not an edge cluster, is the largest share; the recorded attempts at a longer step
cost more iterations a point or stopped (above). The next cluster, the 15.5 points in the 2 ns at
the clock's rise, is where p2 falls, the logic's registers change and p1 rises; not mended yet.

## CI with the three phases run to their ends (2026-12-24)

.ci/run on a clean clone of commit ed537fc, 8 cores, empty HOME, 06:34-08:11 UTC (the demo ran beside
it for 34 minutes): 5,819 s wall, 33,123 CPU s (552 CPU minutes, /usr/bin/time over all its
processes), rc 0. On 2 cores at least 276 minutes (552 / 2; an estimate, not run), past the 120
minutes. The nine phase runs cost 4.5-8.1 CPU s a clock over 342-481 clocks (fast_hot the costliest:
6.9 and 8.1 s a clock in phases 1 and 3), 25-50 CPU minutes each; the architecture's CI budget of 200
CPU minutes needs about 2 s a clock in test mode.
