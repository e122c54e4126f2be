# Whole IP: no operating point in ngspice

Seen: gain, idd and phase benches at tt stop in their first ngspice run: gmin stepping and source
stepping fail, then 'Transient op failed, timestep too small'; with uic the initial time point fails
('trouble with node iref_pin').

Tried (scratch copies of the gain bench's reference run): removing the logic (its outputs tied to
0 V) - still fails; removing also the comparator, the mux, the biquads and the decoders - still fails
(trouble at the fixture's clock buffer); rshunt = 1e10 (passes the operating point, then stops at
8 us); gmin 1e-10 with more iterations; nodesets on vag, vcm, vbp, vbn; 1 pF on iref_pin. The bias
block alone reaches its operating point in the same setting (vag 599.6 mV, vcm 352.2 mV), and so
does one biquad with bias, clock generator and decoder (the osc decks).

Cause: not found yet. What differs between the osc decks, which start, and the whole IP: the
fixture's input path and output load, the top level's input selection gates, the logic clock gate
(lclk), and more than one decoder.

Fix: open. The next step is to grow the osc deck block by block into the whole IP until it fails.
