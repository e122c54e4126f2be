# osc benches: the switch decode dropped phase edges

Seen: osc3 at tt (signoff sim, 2026-12-23 03:06 UTC, build/h_osc/sim3) oscillated at ~0.55 kHz
instead of 1 kHz and stopped at 0.99 ms with 'timestep too small'; osc1 stopped the same way at
80 us. A scratch copy of osc1 (build/h_osc/dbg1c, tt, no KLU) showed the cause in a VCD of the
logic's nets: in 3 of 8 clocks an output of osc_wrap (d_cosim) did not follow a p1 or p2 edge that
had reached its input (clock 7: t_fvg and t_nv1 missed p2's rise; clock 10: t_fv2 and t_nvg missed
p1's rise and fall), so integrator 2 skipped transfers and pairs of switches on one plate were on
together.

Cause: in each missed clock the partner early phase (p2e, p1e) reached the logic 35-43 ps after the
late one, within d_cosim's default 1 ns output delay: the second evaluation replaced the output
event of the first, and the output that had already changed was not posted again. (Seen in the
VCD; the mechanism inside d_cosim is inferred.)

Fix (benches/osc_common.inc, not an oscillator file): `delay=1e-12` on the d_cosim model. A scratch
run with that one change (build/h_osc/dbg1d, 300 us) posted every edge of the four nets in all 33
clocks. The same model line sits in every deck that runs the logic through d_cosim.
