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

## Result

comp_offset at tt: sigma 1.21 mV over 30 samples (1.49 before), the samples' offsets 1.75-7.25 mV
about a mean of 4.65 mV: the two held nodes are not quite alike (cmp_in carries the three channels'
junctions); the trip step cancels that in A's threshold, and in G's sign it moves the sign edges of
a 146 mV sine by about 2 degrees (signoff sim, 2026-12-23 15:13-15:30 UTC). In phase 2 at tt the
trip step now left the threshold and came back within 8 clocks. What is left: while A holds
(run = 0) it still drifts up about 1 mV a clock in the whole IP, against 0.2 mV in the isolated
analyzer, so the ramp of the first complete run started 100 mV above the threshold and the count was
1 (signoff/pending). Its cause is not found yet.
