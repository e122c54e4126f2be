# Simulation cost: the phase decoder dominates a clock

Measured at tt, one thread, ngspice 45 with the kit's PSP models (scratch decks, not benches):

| circuit | CPU s per simulated clock |
|---|---|
| BQ3 alone, bias, ideal phase sources (5 ms) | 0.39 |
| the same with the first phase decoder (320 MOS, input latches) | 5 |
| the same with the kit-cell decoder (about 62 cells) | 3.0 |
| the logic alone through d_cosim with its 21 kit buffers | 0.22 |

With the kit-cell decoder, 0.1 ms took 5,395 time points (420 a clock), 4.1 Newton iterations a
point and 1.4 ms of device evaluation an iteration (about 330 OSDI devices): the edges of every
decoded net, a few ns apart, each cost tens of points. The whole IP (three biquads, three decoders,
clkgen, comparator, logic) would take about 8-10 s a clock, so a 450-clock phase run about an hour
and the nine corner runs of the phase rows far more than CI's 120 minutes (R11).

Fix, not done yet: fewer distinct edges per clock (decoded nets that change together share one
gate level; phase-gated nets driven straight from the clock generator's buffers) and fewer devices
per decoder; then measure again. Until then the whole-IP benches are not met (signoff/pending).

Later, the whole IP itself (three biquads and decoders, clkgen, comparator, mux, logic, fixture) at
tt, started from preset integrators: its first 40 us (5 clocks) took 345 CPU s (scratch run of the
gain bench's deck). Part of that is the start; even so the whole-IP benches cannot end within CI's
bounds yet, and their rows stand in signoff/pending.
