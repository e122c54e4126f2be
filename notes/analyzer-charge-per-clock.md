# The analyzer added its own step every clock

## Failure

The first complete phase run (phase 2 at tt) counted 1 against a typical 96: A.v1 moved about
1.0 mV a clock whatever its input, against a ramp step r of 1.26 mV (design review: 0.75 mV from
A's mux channel opening onto A.v1 while CA was still on v1, 0.14 from ug1's charge on s1, 0.07
from cn1's on a1). Budget: δ/r ≤ 0.05·N/(128 + N) at every corner, 2.1 % for BQ1 (phase 2, N 96),
1.4 % for BQ2 (phase 3, N 49), 1.1 % for BQ3 (phase 1, N 38). δ/r = q/(Cin·89 mV) for a charge q
left on the state each clock, the same in all three biquads: 1.1 % is 0.025 fC, 0.014 mV a clock in
BQ1.

## Causes and fixes

1. Mux channel before CA's switch: both followed p1e's fall, and cmpclk reaches the channel through
   two gates while t_cn1 passes the logic's bridges, d_cosim and a kit inverter. Fix: the order
   from the clock. cmpclk = NOR(p1, p2e), so A's channel opens at p1's fall; cn1 opens at p1e's
   fall in analyzer mode, a lead earlier. Bench analyzer, tt, 2026-12-23 23:16 UTC: cn1's gate
   crosses mid-supply 4.56 ns before the channel's in all three biquads. The channel is the
   default tgate again (the hold keeps the comparator's kick off the biquads).
2. ug1's charge on s1 and cn1's on a1. The half-size dummies of the plan overshoot: both switches
   turn off with their far end on v1, the OTA's output, which takes most of their channel charge,
   while a dummy puts all of its charge on its own node.

Scratch runs, BQ1 alone as in the analyzer bench (22 clocks, δ fitted over the last 16, reltol 1e-3,
2026-12-23 23:20-23:57 UTC), δ in mV a clock, ug1 0.3u with a 0.15u dummy:

| cn1 (wn/wp um) | tt, half-width dummy on a1 | tt, no dummy | slow_cold, half-width dummy | slow_cold, no dummy |
|---|---|---|---|---|
| 0.3/0.6 (1x) | -0.091 (bench run, 24 clocks) | +0.002 | -0.044 | +0.011 |
| 0.6/1.2 (2x) | -0.160 | +0.062 | -0.048 | +0.069 |
| 0.9/1.8 (3x) | -0.245 | +0.116 | -0.060 | +0.128 |
| 1.2/2.4 (4x) | -0.339 | +0.168 | -0.069 | +0.179 |

Sources apart (cn1 replaced by an ideal switch in a scratch copy, for diagnosis only): ug1 0.3u
alone +0.082 at tt; with its 0.15u dummy -0.062 at tt, -0.045 at slow_cold, -0.093 at fast_hot;
ug1 0.5u with the same dummy +0.030, +0.029, +0.030. A dummy of a sixth of cn1 (the fraction that
nulls tt) left +0.097 at slow_cold with a 4x cn1: the dummy's charge is channel charge and halves
at slow_cold, cn1's residual does not. With no dummy, cn1's charge on a1 is close to linear in its
widths, about -0.44·wn + 0.32·wp at tt, -0.34·wn + 0.26·wp at slow_cold, -0.51·wn + 0.33·wp at
fast_hot (mV a clock per um, fitted to the runs above and to 1.2/1.2, 1.2/1.8 and 0.9/1.2): it
nulls near wp/wn = 1.4, 1.3 and 1.5, and the spread over the corners grows with the width.

On-resistance at vag (scratch op, kOhm, tt / slow_cold): 0.3/0.6 18.9/250, 0.6/0.75 11.6/137,
0.6/0.8 11.2/132, 0.6/1.2 9.0/102, 0.9/1.2 7.0/77, 1.2/2.4 4.2/43, 1.8/1.8 3.5/34.

Fix (the netlists): ug1 0.5u with its 0.15u dummy on s1 (the kit's narrowest NMOS; n_ug1b a logic
output of its own through one kit inverter); cn1 0.6u/0.75u with no dummy. Candidates, δ in BQ1
(mV a clock; tt / slow_cold / fast_hot): ug1 0.45u with cn1 0.6/0.8: +0.003 / +0.021 / -0.034;
ug1 0.45u with 0.9/1.2: -0.003 / +0.022 / -0.061; ug1 0.5u with 0.6/0.75: +0.009 / +0.021 / stopped
with 'timestep too small' at 102 us in the scratch copy (notes/comparator-inner-loads.md).

The bench with the chosen switches (signoff sim analyzer; slow_cold 2026-12-23 23:59-00:04 UTC with
2 fF on the StrongARM's inner nodes, fast_hot 2026-12-24 00:05-00:10 and tt 00:11-00:18 with 5 fF),
δ/r in % against the budget:

| analyzer | tt | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| BQ1 (phase 2) | +0.74 | +1.64 | -1.77 | 2.14 |
| BQ2 (phase 3) | +1.01 | +1.93 | -1.94 | 1.38 |
| BQ3 (phase 1) | +1.92 | +2.06 | -0.34 | 1.14 |

cn1's gate crosses mid-supply before the channel's by 4.56 ns at tt, 8.70 at slow_cold, 2.52 at
fast_hot. Convergence (BQ1, tt, scripts/study.sh with chgtol 1e-14): δ = 0.0093 mV a clock at the
configuration's reltol 1e-3 (the bench), 0.0103 at 1e-4 (2026-12-24 00:11-00:18 UTC), 0.0101 at
1e-5 (01:17-01:28 UTC, 12.9 CPU s a clock): the figure is converged at 1e-4 and within 0.001 mV a
clock at the bench's 1e-3 (the old fast kick of the channel onto a held A.v1 is gone).

## Not met

A cn1 wide enough for the margin (137 kOhm here) leaves up to about 2 % of r over the corners:
within BQ1's budget at all three, BQ2's at tt only, BQ3's at fast_hot only. Recorded attempts:
(1) half-size dummies on s1 and a1 (the plan): -7.2 / -6.9 / -6.2 % at tt (bench, 2026-12-23 23:16
UTC, default cn1); (2) a dummy of a sixth of cn1 on a1: nulls tt, +7.7 % at slow_cold (4x cn1,
scratch); (3) no dummy on a1, cn1's ratio and ug1's width balanced over the corners: the table
above, whose worst figure is 2.06 % (BQ3, slow_cold) against 1.14 %. Meeting those needs the
residual under 0.014 mV a clock at every corner, which on these runs only a cn1 of about the
default conductance gives (0.3/0.6: +0.002 at tt, +0.011 at slow_cold, with the ug1 pair of then),
at 250 kOhm and 55.5 deg. Means left: a larger analyzer sampling charge (δ/r falls with Cin), or a
cn1 whose two devices are matched in their charge rather than their conductance.
