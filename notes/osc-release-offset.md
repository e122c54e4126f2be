# Oscillator: the amplitude settled 5-10 mV above where the reset released it

Seen: BQ3 in oscillator mode with ideal control nets (scratch runs of 2026-12-23, build/h_osc/ideal,
replica of 192 fingers): v1 left the reset 4 mV below vpre (140.0 mV against 144.1 at tt), while the
limiter held the amplitude at 149 mV (tt) and 134 mV against a 123.9 mV release at slow_cold. The
envelope (tau ~0.7 ms in BQ3) closed that gap too slowly: drift 1.9 % at tt and 3.1 % at slow_cold,
over the 3 % row.

Cause: the replica was sized for an amplitude equal to Vlim = vpre - vag, but the clamp pair's
fundamental balances the feed a few mV above Vlim (scripts/oscdesign.py: +4.6 mV at tt, +6.9 mV at
slow_cold), and the release loses ~4 mV (the unity-gain switch's and the precharge gate's charge,
and the first clock's clamp current).

Fix: more replica current per clamp, so the amplitude settles near the release. 150 fingers
(1.28x) put it at 137-141 mV at tt and 124-126 mV at slow_cold with these ideal control nets (drift
0.54 % and 1.61 %), but through the real clock generator and drivers v1 leaves the reset only
0.4-1.1 mV below vpre (osc3 at tt, build/h_osc/sim3 and fixA, 04:12-04:26 UTC), so the ideal nets'
4 mV loss was an artefact of their edges. With that loss the best balance over the corners is 160
fingers (1.2x): oscdesign predicts 142.2 mV against V = 144.0 at tt, 128.8 against 127.7 at
slow_cold, 152.2 against 160.5 at fast_hot, and the scratch runs with 160 fingers gave 157.5/148.5 mV
top/bottom and 0.1 % drift at fast_hot. oscdesign starts its clock-by-clock run at V less 1 mV.
What is left is the first periods' dip and recovery at slow_cold (x starts at vag and balances with a
time constant of a few ms), which oscdesign's run underestimates.
