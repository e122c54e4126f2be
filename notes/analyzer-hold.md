# The analyzer drifted while it held

## Failure

In the first complete phase run A stood about 100 mV above its threshold when the ramp began: it
drifted about 1 mV a clock while it held (run = 0, from the trip to the integration), because the
decode kept its CDS going (ug1 in phi2, cn1 in phi1) and the mux kept reading A, so the charge of
every clock added up over the hold as well.

## Fix

In analyzer mode CDS runs only while run is 1, through runl, run registered at the rise of p1:
n_ug1 = A & runl & p2e, t_cn1 = A & (p1e | !runl). While A holds, cn1 stays on and ug1 off, its
input plate sits at vag, and nothing switches on s1 or a1. runl rather than run: run changes at
lclk, in the gap after p2, where cn1 and ug1 are both open; with run cn1 would close there on the
way out, and on the way in open and close again within the gap. A's mux channel is enabled only
while A runs (rtl/mux_decode.sv): the controller reads the threshold only then.

## Check

The bench analyzer holds A for 12 clocks after its 30 running clocks and prints the drift fitted
over the last 7 (hold_mv_per_clock). A steps by under 1 mV as CDS stops (its output then carries the
OTA's own settling) and settles within a few clocks. Held drift, BQ1 / BQ2 / BQ3 (mV a clock):
-0.007 / -0.005 / -0.006 at tt, -0.012 / -0.008 / -0.009 at slow_cold, -0.050 / -0.076 / -0.070
at fast_hot (signoff sim analyzer, the runs of notes/analyzer-charge-per-clock.md); at fast_hot
(70 C) the remaining drift is likely the floating summing node's junction leakage, not a switch,
and is not isolated.
