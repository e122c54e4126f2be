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

## Convergence study

STUDY_TABLE
