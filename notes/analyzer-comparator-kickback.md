# The comparator's kickback drove the analyzer: A drifted 6 mV a clock

## Failure

The first phase run that ended (phase 2 at tt, 100 ns maximum step, 2026-12-23) stored the reserved
count 0 at clock 81: the trip step's away ramp ran into its 64-clock bound. A.v1 rose by a steady
3 mV a clock (6 mV per clock from one φ1 to the next) from the release of reset on, whatever the
generator's sign and size (G.v1 went from +52 to -60 mV about vag in that time, and its expected
contribution was at most 0.7 mV a clock). The threshold comparator never read A below vag.

## Cause

Within one clock (the run's saved A.v1, G.v1): A.v1 jumped +68 mV within 1 ns of the clock's fall,
before A's CA switch (cn1) opened about 14 ns later, and G.v1 jumped by 50-80 mV at the other edge.
That is the comparator's kickback: cmpclk rises as the early phase falls, the StrongARM's tail
opens, and its input pair draws 10-40 fC through the mux's closed channel from the v1 node that it
reads. The weak-inversion OTA (0.5 uA tail) needs some 100 ns to absorb that; CDS freezes A's state
when cn1 opens, with v1 and s1 both kicked: s1 follows v1 through CA and the bank (1.77 pF) against
about 0.2 pF of the other branches and the OTA's gate, so a tenth of the kick stays in the state,
6.8 mV for a 68 mV kick, at every clock. The same kick is what the comparator read.

The isolated analyzer (one biquad in analyzer mode, no comparator, run = 0; scratch bench at tt,
24 CPU s) drifted only 0.2 mV a clock, the charge that ug1 injects into s1 when it opens.

## Fix

The mux holds: each channel opens while cmpclk is high (g = en & !cmpclk from kit NOR2 and NAND2
cells in mux3), inn's copy switch in the comparator opens with it, and the comparator delays its
own clock by four inverters so that the channels open before its tail. Both inputs then decide on
samples held on matched 100 fF caps; the kick moves them alike and reaches neither v1 nor vag.

## Check

The phase benches (A's drift in the trip step, the count) and comp_offset (offset with the mux
toggling as in use) at tt; results in doc/design_review.rst.
