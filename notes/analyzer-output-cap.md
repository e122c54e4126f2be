# The OTA's output cap put A's own step out of its budget

**Seen.** With 0.15 pF from each OTA's output to vss (notes/ota-compensation.md) the analyzer bench
gave δ = -0.037 / -0.051 / -0.032 mV a clock at tt (BQ1 / BQ2 / BQ3) and -0.108 / -0.169 / -0.125 at
fast_hot (CI run of ed537fc, 2026-12-24), against +0.009 / +0.011 / +0.015 at tt before the cap
(notes/analyzer-charge-per-clock.md).

**Cause.** Scratch copies of the bench's BQ1 deck at fast_hot (2026-12-24, 10:50-11:08 UTC), δ and
the held drift in mV a clock:

| OTA1's output | δ | held drift |
|---|---|---|
| 0.15 pF (as in CI) | -0.1084 | -0.0480 |
| none | -0.0168 | -0.0482 |
| 0.15 pF through a switch at vss, off in analyzer mode | -0.0286 | -0.0453 |
| as above, with 0.03 pF left on v1 | -0.0582 | -0.0452 |

The held drift does not move with the cap (that is the gate current: notes/analyzer-gate-current.md);
δ does, by 0.09 mV a clock. The state (CA's voltage, a1 - s1) loses 0.18 mV at the instant cn1 opens
with the cap and 0.06 mV without it. cn1 and ug1 open while OTA1 still holds the loop through
them, and the loop takes back much of their channel charge before they are open; a slower loop
(the dominant pole at v1 moved down by the cap) takes back less, and more stays on a1 and s1. The
edges are fastest at fast_hot, so the effect is largest there.

**Fix.** The compensation moved out of the OTA cell into each biquad: xcc2 on v2 as before, and
xcc1 on v1 through an NMOS switch at vss (xcs1, gate t_bkb) that is open in analyzer mode, where
OTA1's loops are the analyzer's own (ana1 with CA and the bank, cds1 in unity gain) and need no
output cap to the margins they had without it (notes/stability-real-networks.md). Even 0.03 pF left
on v1 doubles δ at fast_hot (table), so none is left. Figures of the bench after the change: in
doc/design.md, Biquad, and the review table (R25).

**Then.** The same scratch decks with the netlists as committed (xcc1 also joined to vss while ug1
is on, xcs1u, for the cds1 loop; xr1s and xbks 0.15u; BQ3's ug1 0.47u), 2026-12-24 11:50-12:00 UTC,
δ in mV a clock (and as a share of r):

| analyzer | slow_cold | tt | fast_hot |
|---|---|---|---|
| BQ1 (r 1.136 mV) | +0.0129 (+1.1 %) | -0.0016 (-0.1 %) | -0.0162 (-1.4 %) |
| BQ3 (r 0.762 mV) | +0.0132 (+1.7 %) | +0.0019 (+0.2 %) | -0.0163 (-2.1 %) |

BQ2 was run only before xcs1u and with ug1 0.5u: +0.0394 / +0.017 / -0.022 (+3.4 / +1.5 / -1.9 %).
The budget is 2.1-2.2 % of r. These are scratch decks (the bench's own decks with the netlists
swapped), not the bench in CI. The spread over the corners (0.03 mV) is cn1's NMOS charge, which
grows faster with the process than the PMOS's (notes/analyzer-charge-per-clock.md).

Stability bench with xcc1 off in analyzer mode and no xcs1u (signoff sim, 2026-12-24 ~11:35 UTC):
cds1 (OTA1 in unity gain, analyzer φ2e) 52.2-60.0 deg, every other loop above 60. With xcs1u
(signoff sim 11:50-12:10 UTC): pm_min_deg 66.1 at tt and 66.4 at fast_hot; slow_cold did not finish
within the bench's 20 minutes in that run (the machine was loaded with three helpers' runs); rerun
below if it landed.

Filter and oscillator at tt on the netlists as committed (signoff sim gain osc3, 2026-12-24
14:38-14:50 UTC): gain_1k -3.207 dB, swing 180.84 mV, osc3 141.4 mV with 0.27 % drift; the
gain bench cost 2.41 CPU s a clock.

The analyzer bench itself on the netlists as committed, tt only (signoff sim, 2026-12-24
14:52-14:59 UTC): δ -0.0006 / +0.0067 / +0.0016 mV a clock, count shift 0.13 / 1.36 / 0.48 %
(BQ1 / BQ2 / BQ3) against 5 %. slow_cold and fast_hot not yet run.
