# Simulation cost: where a clock of the whole IP goes, and what each change did

Budget (architecture, Simulation cost): the whole IP at most 2 CPU s a simulated clock at tt, one
biquad with its clock generator and drivers at most 0.5. A clock costs points x iterations x devices
x about 5 us.

## The table (tt, one thread, ngspice 45, the kit's PSP models)

All rows are scratch runs of the whole IP idle in filter mode (input at vag) from the operating
point, 4 clocks after the release of reset unless named otherwise; "iterations a point" counts every
Newton iteration of the transient over its accepted points (rejected points' iterations included).

| change | CPU s a clock | accepted points a clock | iterations a point | MOS |
|---|---|---|---|---|
| first cut: transistor phase decoders, RC clock generator, trtol lowered to 1 by the XSPICE devices | 54-70 | 1,270 | 5.4 | 1,282 |
| switch decode in the logic (d_cosim), one kit inverter a net (127), first-cut clock generator, KLU, xtrtol = 7, reltol 1e-4, maximum step 100 ns (10 clocks) | 13.0 | 655 | 6.0 | about 680 |
| the same at reltol 1e-3 | 6.2 | 226 | 7.3 | about 680 |
| ... and chgtol 1e-13 | 4.0 | 172 | 6.0 | about 680 |
| ... and maximum step 500 ns | 2.9 | 117 | 6.5 | about 680 |
| new clock generator (38 MOS: two RC delays into Schmitt triggers), KLU, reltol 1e-4, 500 ns | 8.5 | 415 | 6.2 | 634 |
| new clock generator, reltol 1e-3, 500 ns (no KLU: with KLU this run stopped with 'timestep too small' at 21.5 us) | 6.0 | 218 | 7.6 | 634 |
| new clock generator, KLU, reltol 1e-3, chgtol 1e-13, maximum step 500 ns | 2.5 | 109 | 5.9 | 634 |
| the gain bench's 1 kHz run, 258 clocks, same settings (scratch, the comparator then a first-cut copy; 03:44-03:58 UTC) | 2.41 | - | - | 634 |
| the idd bench, 38 clocks, reltol 1e-3, chgtol 1e-13, maximum step 250 ns, CPU from the process (signoff sim, 04:10 UTC) | 3.35 (the operating point included) | - | - | 634 |
| a phase bench from the start of the test phase (21 clocks, signoff sim, 04:10-04:41 UTC) | about 85 | 1,000-1,150 | - | 634 |
| ... with the input pin's pad capacitance (scratch, part of the first test clock) | - | 59 in the part that had taken 660-700 | - | 634 |
| the Schmitt triggers' caps and the 0.5 ns clock (notes/clkgen-schmitt-newton.md): the gain bench's 1 kHz run, 258 clocks (signoff sim, 2026-12-23 08:34-08:50 UTC, 7-12 runs sharing 8 cores) | 2.49 | 122 | - | 609 |
| the same, idd bench (signoff sim, 08:34-08:41 UTC, same load) | 3.80 (the operating point included) | - | - | 609 |
| oscillator bench, one biquad (osc1 at tt, 600 clocks, maximum step 100 ns; 08:34-08:51 UTC) | 0.96 | 178 | - | about 230 |
| ... maximum step 500 ns (scratch copy of its run folder, 08:58-09:05 UTC; the same peak and drift) | 0.74 | 121 | - | about 230 |
| a phase bench, 0-117 us: 13.5 clocks of filter mode and configuration, then 1.5 clocks of test mode (scratch copy of phase2, 09:38-09:46 UTC) | about 150 in test mode (271.6 s in all) | 999-1,163 in test mode | 25 | 609 |
| ... abstol 1e-11 (scratch, same window) | about 60 in test mode (132.1 s in all) | - | 16 | 609 |
| abstol 1e-9, maximum step 100 ns in test mode (notes/test-mode-newton-abstol.md): 0-125 us of phase 2, 2 clocks of test mode (scratch, 2026-12-23 13:04 UTC) | 2.3 over the whole window (36.3 s) | 177 | 4.7 | 609 |
| phase 2 to its end, maximum step 50 ns, before the mux held through the decision (signoff sim, 13:31-13:37 UTC; the trip step's bound ended it at clock 81, 91 clocks in all) | 3.52 | about 260 | - | 609 |
| the same with the edge breakpoints (notes/test-mode-edge-breakpoints.md), phase 2 to its end, 257 clocks (signoff sim, 15:33-16:05 UTC, 7-8 runs sharing 8 cores) | 6.74 | - | - | 643 |

Changes tried that did not help (same deck, reltol 1e-3, no KLU; transient iterations over 4
clocks against 6,646): the bench's clock source with 1 ns edges instead of 5 ns (6,984); d_cosim's
output delay 1 ps instead of 1 ns (8,272); the dac bridges' edges 0.2 ns instead of 1 ns (6,762);
itl4 = 30 (6,646: the rejected points are truncation-error rejections, not Newton failures).

## Where the points are

With the last setting, about 45 points follow each clock edge within 95 ns: the clock buffer's
edge and the early phase's fall (0-5 ns), the lead delay's Schmitt trigger and the late phase's fall
(about 6 ns), the gap delay and the other phase's rise (about 16 ns), each followed 1-2 ns later by
the logic's outputs through the dac bridges and the switch inverters, and then about 11 points while
the step grows back from tens of ps to the 500 ns maximum. Between the edges the maximum step gives
about 16 points a clock.

## Why chgtol

Most of the truncation-error rejections came from the charge of small nodes (gate and wire
capacitance of a few fF), whose error the default absolute charge tolerance (1e-14 C) bounds
tighter than any figure needs. The models are charge based and the integrating capacitors linear,
so the charge a phase transfers is conserved at every accepted point whatever the step: a looser
truncation tolerance changes the waveform between phase edges, not the settled state. The
convergence study below keeps it only where every whole-IP figure agrees.

## The test phase: the input pin

From the start of a test phase the steps of every run stayed at 4-32 ns all through the clock (no
node oscillated: the largest movements in the first reset clocks were smooth relaxations). The cause
was the bench's input pin, a node of the resistor alone once the input disconnect opens; it has its
pad capacitance now (notes/whole-ip-input-pin-stiff.md).

## The test phase: Newton stalls at 20-40 ns steps (found)

In the reset step that opens a phase the accepted steps cycled 5.4, 10.7, 21.5 ns and each step of
about 40 ns ran 101 Newton iterations without converging. The unknowns that failed were current
unknowns near zero: the input source's branch current and the kit input resistor's internal current
branches, which dither at a few 1e-10 A once the input disconnect opens, against abstol 1e-12
(notes/test-mode-newton-abstol.md). abstol 1e-9 mends it. With the steps then growing to the
maximum, the OTAs' iterates ran away at 250-500 ns steps, and at 100 ns in three of four later runs;
the phase benches take 50 ns.

## Attempts on the budget, and what is left

1. The switch decode in the logic, one kit inverter a net; the new clock generator; KLU and
   xtrtol = 7: from 54-70 to 8.5 CPU s a clock (idle, reltol 1e-4).
2. reltol 1e-3, chgtol 1e-13, maximum step 500 ns: 2.5 s a clock idle, 2.41 s a clock over the
   gain bench's 258 clocks; the budget is 2.
3. The stiff input pin in test mode removed (above), and the d_cosim boundary re-timed
   (notes/logic-cosim-event-spacing.md).

4. The runaway iterates of the Schmitt triggers and the clock buffer mended
   (notes/clkgen-schmitt-newton.md): the gain and idd benches end at all corners, 2.49 CPU s a clock
   over the gain bench's run (a loaded machine); the oscillator benches' maximum step 500 ns: 0.74 s
   a clock for one biquad, against its 0.5.

5. Test mode: abstol 1e-9 (the Newton stall above); a phase run costs about 3.5 CPU s a clock at a
   50 ns maximum step, against 60-160 before.

In filter mode what is left is the cluster above (about 45 points within 30 ns of each clock edge:
the clock buffer, the two Schmitt triggers, the logic's outputs through the switch inverters) at
about 5-6 iterations a point over 609 MOS, 254 of them the switch inverters; the budget is missed
after these attempts. In test mode it is the 50 ns maximum step that the OTAs need (about 160 of the 260 points a clock).

## Convergence study

Done for one figure only: osc1 at tt at maximum steps of 100 and 500 ns (reltol 1e-3): peak 140.09
and 140.08 mV, drift 0.141 % both, frequency 1014.6 Hz both; within a tenth of the row's 100 mV band,
so the oscillator benches take 500 ns. Not done: the whole-IP figures (gain, swing, idd) at reltol
1e-4 and at a second maximum step; the settings in use (reltol 1e-3, chgtol 1e-13, maximum step
500 ns) are not yet shown to keep them within a tenth of their rows' bands. scripts/study.sh runs
one bench at other settings for the study. The comparator's
offset bench keeps reltol 1e-4 itself: at 1e-3 its offset moved from -3.25 to beyond -12 mV
(notes/comparator-reltol.md), so threshold decisions in the whole IP at 1e-3 are trusted to a few mV
only.
