# OTA: compensation at the output, and where it stops

**Seen.** With every loop broken inside the biquads' own networks (benches/stability.py), an OTA
holding its state in filter mode (phi2: only CA through cn1 around it, feedback factor near 1, only
wire and junctions on its output) crossed over at 8.5-9 MHz with 26-44 deg of margin at the three
corners (notes/stability-real-networks.md). Its folding node sits under the NMOS cascode's large gate
(12u x 3u) and the sink's drain, so its pole lies near the crossover of a lightly loaded loop.

**Fix.** A cap_cmim from each OTA's output to vss (the folded cascode's dominant pole is at its
output). Runs of the stability bench at three corners (least margin of every loop):
- 0.2 pF, cn1 at the default tgate: 60.57 deg at slow_cold (signoff sim, 2026-12-24 01:03-01:07 UTC);
- 0.2 pF, cn1 0.6u/0.75u: 64.95 (slow_cold) to 70.88 deg (signoff sim, 01:20-01:35 UTC);
- 0.15 pF, cn1 0.6u/0.75u: 60.38 (slow_cold, BQ3's holding loop), 66.80 (tt), 67.28 deg (fast_hot)
  (signoff sim in a scratch copy of the tree, 01:44-01:48 UTC). Kept: 0.15 pF.

**Where it stops.** With 0.2 pF osc3 at tt stopped with 'timestep too small' at 4.21 us, trouble at
xbq.xo1.cs (signoff sim, 01:22-01:30 UTC); so did scratch copies with 10 fF instead of 3 fF on the
OTA's inner nodes (at 4.35 us) and with a 250 ns maximum step (at 4.35 us); the same tree without the
capacitor and with 0.15 pF ran osc3 at tt to its end (141.27 mV, 0.212 %; and to 4.7 ms, scratch,
01:37-01:44 UTC). osdi_trap showed the whole circuit's iterates diverging in one step some 200 ns
after the first clock edge of reset, while the OTAs slew: the output cap lengthens the slew, and in
slew the tail's 0.5 uA exceeds each 0.4 uA sink, so one folding branch's cascode cuts off and the
folding node and the tail node are left with almost no conductance and a few fF.
In the working tree's whole run (signoff run, 2026-12-24 01:50-02:28 UTC) 0.15 pF still stopped osc1 at
fast_hot and osc2 and osc3 at tt the same way at 500 ns (4.20-4.26 us); copies of those three runs at
a 100 ns maximum step ran to 4.7 ms (scratch, 2026-12-24 02:24-02:36 UTC), so the oscillator benches
take 100 ns. 0.15 pF leaves 0.3 deg over the row at slow_cold: thin. It also moved the analyzer's own
step out of its budget (notes/analyzer-charge-per-clock.md's figures were made without it). The lasting fix is in the OTA: sinks above
the tail (no cascode cut-off in slew) and a smaller NMOS cascode gate on the folding node, which
raise the non-dominant pole and let the output cap go; that needs the OTA's gain, swing, supply and
settling at three corners again. Open.
