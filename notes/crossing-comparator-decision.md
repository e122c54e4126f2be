# Crossing: the comparator's decision against the gap with slow MOS and fast passives

**Seen.** comp_offset at crossing 3 (ss, 1.08 V, 0 C, res and cap bcs): A's decision took
resolve_ns = 10.4 against window_ns = 10.3 (cmpclk's rise to p2's rise), margin -0.1 ns; g_errors 0
(signoff sim, 2026-12-24 11:31-11:44 UTC, commit 730ce33 with uncommitted biquad and OTA netlists,
doc/crossings.md). Crossing 1 (typical passives): 10.1 against 12.4 ns; crossing 2: 5.7 against
7.4; crossing 4: 4.45 against 8.96.

**Cause.** The gap is an RC delay (kit rppd into a MIM) and shrinks with the fast passives (gap
p1 to p2 10.85 ns at crossing 3 against 12.88 at crossing 1), while the StrongARM's decision time is
set by the slow MOS alone: slow_cold pairs the slow MOS with the slow passives (the longest gap) and
hides it. A decision later than p2's rise is captured as thr while it is still moving.

**Fix.** Not made in this pass (the crossings ended at 11:56 UTC; no time for a mend and its three
corner runs): the gap's resistor in spice/clkgen.spice about 20% longer (gap at fast_hot 6.6 ns,
bound 5 ns, so it can take it), or a faster StrongARM tail at slow corners. Either is then run at
tt, slow_cold and fast_hot (clkgen, comp_offset) and at crossing 3.

**Kept as.** Listed for signoff/pending (no row can select the passives' corner).
