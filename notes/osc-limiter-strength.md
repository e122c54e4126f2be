# Oscillator: the limiter clamps 50 times too strong

Seen: osc3 (BQ3 in oscillator mode, real bias, clkgen and decoder) at tt: after the release from
reset v1 started at vpre (release 144 mV against vpre - vag 146 mV, as it should), but the limiter
node x followed v1 within a few microseconds and the oscillation decayed.

Cause: the replica set the clamp's current to I0 ~ 8 nA where v1 stands Vlim from vag. The negative
resistor feeds the ring with only Cn * fclk * v1 ~ 0.5 nS * 150 mV ~ 0.08 nA on average, so the clamp
pulled that much current already some 150 mV below Vlim: the amplitude could not build. With
Cx = 50 fF the charge a clamp must return each half period (41 Cn A ~ 25 fC) moved x by 0.5 V, so x
followed v1 and the clamps lost their drive (R12).

A second error sat in the sizing argument: a clamp's gate and bulk are fixed and v1 moves its source,
so in weak inversion its current grows e-fold every Ut (26 mV at tt), not every n Ut. The amplitude
therefore sits Ut ln(I_needed / I_replica) from Vlim, and the clamp's stiffness (d ln G / d ln A
~ A/Ut - 1.5 ~ 4) sets the envelope time constant together with the net Q.

Fix: sized by analysis first (scripts/oscdesign.py): the clamps' fundamental at A = Vlim must equal the
feed Cn fclk A, which asks ~60 pA per clamp at Vlim for Cn = 2.3 fF. One Cn in all three biquads
(the smallest legal cap_cmim with w = 1.2 um, R14) lets one replica serve all three limiters; Cx =
200 Cn = 460 fF keeps x's swing near 25 mV per half period. The replica carries I0 = 12.5 nA in 192
clamp fingers (notes/limiter-replica-current.md). Predicted: A within 0-7 mV of Vlim at the three
corners, envelope 0.32-0.75 ms, drift under 1 % from 0.5 ms.
