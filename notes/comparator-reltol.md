# comparator: reltol 1e-3 moves the decision by several mV

Cause: the configuration's [spice] options were loosened to reltol 1e-3 and chgtol 1e-13 for the
whole-IP runs (notes/sim-cost-per-clock.md). A StrongARM decides on 0.5 mV of a 600 mV input, below
that relative tolerance: benches/comp_offset.sp at tt, no mismatch, read an offset below -12 mV
(every A decision 1) at 1e-3 and -3.25 mV at 1e-4 and at 1e-5 alike (scratch runs of the deck;
chgtol 1e-13 alone moved it by 0.5 mV).

Fix: benches/comp_offset.sp sets `.option reltol=1e-4 chgtol=1e-14` over the configuration's
setting, with the reason in the design text (Benches, comp_offset). The whole-IP phase benches
still run the comparator at 1e-3: near its threshold their decisions are not to be trusted to a
few mV.
