# Limiter: the replica's current did not reach the clamps at the corners

Seen: benches/limiter_iv.sp (one clamp pair at the replica's gate bias, x at vag; build/h_osc/iv_*,
2026-12-23) with the first replica (I0 from one narrow mirror device each side, w=0.3u l=48u NMOS and
w=0.3u l=16u PMOS; 32 clamp-sized replica devices): the bottom clamp carried 1.09x the top one at tt
but 1.73x at fast_hot. With I0 from stacked units (below) the two I0 were equal within 1 % at every
corner, yet the bottom clamp still carried 4.5x the top one at fast_hot (301 pA against 66 pA).

Cause: (1) a ratio set by width and length of one narrow device drifts with the corner (the kit's
threshold depends strongly on width, notes/bias-mirror-ratio.md). (2) At fast_hot the NMOS replica
needs only Vgs ~ 8 mV for its current (75 mV at tt): as a diode its Vds = Vgs ~ 0.3 Ut, so it sat in
triode, carrying (1 - e^(-Vds/Ut)) ~ 0.23 of what the same gate voltage gives a clamp whose drain (x)
stands 0.15 V away.

Fix: (1) I0 = 12.5 nA on each side from 8 unit devices in series (NMOS units from vbn, PMOS units
from vbp), one long device of the unit's width, and 192 clamp fingers in each replica (w=57.6u ng=192;
160 since, notes/osc-release-offset.md).
(2) The NMOS replica's diode loop is closed through an NMOS follower (w=0.3u l=8u, 25 nA from 4
stacked units): its drain stands one follower Vgs above its gate, 0.15 V above its source at fast_hot
and 0.51 V at slow_cold, which still leaves the I0 source 0.15 V of headroom at 1.08 V. A 1 pF cap on
the replica's drain is the loop's dominant pole: a 10 fC kick on vlimn recovers with 20 % overshoot
within 20 us (build/h_osc/kick_*). With 160 fingers the pair now carries 71.7/65.7 pA (tt), 66.1/56.2 pA
(slow_cold) and 78.1/80.4 pA (fast_hot) top/bottom at v1 = vag +- Vlim (2026-12-23 04:34 UTC). The PMOS replica's diode keeps
Vsd >= 0.13 V at every corner and needs no follower.
