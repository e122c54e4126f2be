# Oscillator: the limiter clamps 50 times too strong

Seen: osc3 (BQ3 in oscillator mode, real bias, clkgen and decoder) at tt: after the release from
reset v1 started at vpre (release 144 mV against vpre - vag 146 mV, as it should), but the limiter
node x followed v1 within a few microseconds and the oscillation decayed.

Cause: the replica set the clamp's current to I0 ~ 8 nA where v1 stands Vlim from vag. The negative
resistor feeds the ring with only Cn * fclk * v1 ~ 0.5 nS * 150 mV ~ 0.08 nA on average, so the clamp
pulled that much current already some 150 mV below Vlim: the amplitude could not build.

Fix so far: the replica is 32 clamp-sized devices in parallel (bias.spice), so one clamp carries
I0 / 32 ~ 0.25 nA at Vlim. One later run (BQ3, ideal phase sources, kit-cell decoder, 1.5 ms) still
decayed to 0.08 mV: not solved. Next: print the clamp current and the net loss per cycle (OTA finite
gain, switch leakage, the damping of the parked branches) against Cn's feed, then size Cn (net Q -5 is
only 4 fF in BQ3) and the replica ratio from those numbers.
