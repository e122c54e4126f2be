# Biquad: garbage start from an operating point taken in the non-overlap gap

Seen: BQ3 alone in filter mode with ideal phase sources that start low, presets on v1, v2, a1, a2,
s1, s2 (.ic): v1 jumped to -173 mV in the first clock instead of staying at the preset.

Cause: at t = 0 both phases were low, so every left plate (Cin, C12, CQ) and the shared right plate r1
floated in the operating point; ngspice left them near 0 V, and the first phi1 dumped
C * (vag - 0) ~ 15 fC per branch into CA.

Fix: benches start in phi2 (clk low at t = 0 through the real clkgen), where every plate is on a
driven node, so the operating point holds the charge that the presets mean (benches/gain.py). With
the charges right, a least-squares fit of the transistor biquad's per-clock recursion gave
v1[n] = 0.97505 v1[n-1] - 0.05779 v2[n-1] + ..., b = 0.04077, against the ideal 0.97491, -0.05815,
0.04091 (scripts/capdesign.py): within 0.6 % (scratch run at tt, reltol 1e-4, not a bench).
