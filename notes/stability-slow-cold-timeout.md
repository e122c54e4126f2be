# stability: the slow_cold run does not finish on the switched compensation

**Seen.** With xcc1 switched (xcs1 on t_bkb, xcs1u on n_ug1) the stability bench finished at tt
(pm_min_deg 66.1) and fast_hot (66.4), but at slow_cold its first deck, stability_bq1.sp, had not
finished after the bench's 20 minutes, in two runs (signoff sim, 2026-12-24 ~11:50-12:10 UTC under
load, and 14:36-14:56 UTC alone). ngspice wrote no log before it was stopped. The same bench with
xcc1 switched by xcs1 alone (no xcs1u) finished at slow_cold (~11:35 UTC), with cds1 at 56.2-60.0 deg.

**Cause.** Not found yet. The bench sets each switch from the decode (rtl/sw_decode.sv) as a level;
in the reset and cds loops xcs1u is on, so c1 sits at vss through two switches; in the others it
floats behind 0.15 pF with only xwc1 and junctions, which at slow_cold leaves a node that the
operating point may not settle. Next step: run the deck by hand with the operating point's
iterations printed, and give c1 a defined level when both switches are off.

**Fix.** After the bias block lost its state without current (notes/bias-start-dead-state.md), the
bench finished at slow_cold with pm_min_deg 60.83 (66.12 at tt, 66.38 at fast_hot) in the CI run of
2595dee (2026-12-25 06:00-07:45 UTC). Between the second timed-out run (on the netlists of 6a19fd9)
and that run only the bias block changed. The likely cause is then that the decks' DC
operating point at slow_cold landed in that state, with the OTAs unbiased, and not the floating c1
node above; no run of the old decks' operating point was made to confirm it.
