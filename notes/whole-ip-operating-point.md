# Whole IP: no operating point in ngspice

Seen: gain, idd and phase benches stopped in their first ngspice run at tt and slow_cold: gmin and
source stepping failed, then 'Transient op failed, timestep too small' (with uic: 'trouble with node
iref_pin' at the initial time point). At fast_hot the same decks started.

Bisection (scratch decks built from the osc deck, which starts): adding the fixture's input path and
output load, the logic through d_cosim, the comparator and mux, or the top level's gates each left
the operating point intact; adding two more biquads with their decoders moved vag to 398 mV in the
operating point.

Cause: a switched-capacitor integrator has no DC path: with its capacitors open, each OTA is open
loop in the operating point and its output sits wherever the solver lands. One biquad happened to
converge; six open-loop OTAs whose outputs reach vag through the switches did not.

Fix: every whole-IP run presets each integrator at rest (.ic: v1, v2 and the capacitors' output plates
at VDD/2, the summing nodes at vcm), which gives every OTA its DC feedback in the operating point
(benches/gain.py, benches/phase.py, benches/idd.sp). With it the gain bench's first run at tt reaches
vag 599.6 mV and vcm 352.2 mV.

Also seen on the way: with the supply ramped from 0 V the vag buffer slews its 16 pF at about
0.2 mV/us (its output PMOS gets ~2.4 uA at most), so the references take about 3 ms to come up at
power-on. Not a row of the specification; to be weighed with the buffer's budget.
