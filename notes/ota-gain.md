# ota: DC gain 54.7 dB in the first sizing

**Seen.** The first sizing (tail 0.4 uA, 0.2 uA per output branch, NMOS sinks l=6u, NMOS cascodes
l=1u) gave 54.7 dB open-loop DC gain at tt with the output at vag (60 dB required).

**Cause.** The kit's NMOS in weak inversion has an Early voltage of only ~1.5-2 V at Vds ~0.15 V,
nearly independent of length (1.6 V at l=6u, 2.0 V at l=12u), and an intrinsic gain gm/gds of
only ~30 at l=1u (~40 at l=3u); the PMOS is ten times better. The folding node's resistance
(cascode gain x sink ro, ~100 MOhm) set the output resistance, not the PMOS side (several GOhm).

**Fix.** More of the budget into the input pair and less into the branches (tail 0.5 uA, sinks
0.4 uA: gm_in up, sink ro up), NMOS sinks l=12u, NMOS cascodes l=3u. Gain now 63.8-64.5 dB at vag
and >= 61.1 dB at vag -/+ 250 mV at tt, slow_cold and fast_hot (benches/ota_ac.sp). Moving the branch
current lower still (tail 0.6 uA) added 1.8 dB but cost 6-7 deg of phase margin; not taken.
