# fumefilter: design-review table

One line per finding of the design review of the architecture (R1-R11) and per case of the second
review of the plan (C1, C2): the test or run that shows it, and the result measured now. "Not yet"
says why. Runs named "signoff run" are `signoff run signoff/fumefilter.toml` in this repository
(schematic); "scratch" runs were single ngspice runs made while designing, not benches, and are named
so. No figure here comes from the model: it is not built yet.

| finding | fix in the design | test or run | result now |
|---|---|---|---|
| R1 analyzer overflows in one period | analyzer bank Cbk = 7, 5, 2 x CA (BQ1, BQ2, BQ3) switched onto A's first integrator in analyzer mode (biquad_lq, t_bk) | phase benches print a_peak_mv at every corner | not yet: the whole IP reaches no operating point at tt and slow_cold (notes/whole-ip-operating-point.md) |
| R2 DUT leaves the swing; counts near a stall | rho = 2.2, 2.57, 1.2 keep every biquad under test within vag ± 200 mV for a 200 mV generator by the ideal equations (docs/design.md, Biquad) | phase benches print t_v1_peak_mv, t_v2_peak_mv; the model's ±10% gain sweep | not yet (as R1). The swing bound forces phase 1 and 3 counts near 38 and 49 (ideal estimate), not at 96 or 160: the steep-point aim and the 200 mV bound cannot both hold with one sampling cap; written down here as open |
| R3 limiter across the feedback is not symmetric | AC-coupled clamps to node x, x coupled into s1 by Cx and reset to vag; gates from the bias replica | osc benches print both half-peaks at every corner | not yet: the oscillator did not sustain in one scratch run (notes/osc-limiter-strength.md); osc benches are not in CI |
| R4 swapped damping gives no 1 kHz sine | damping off in oscillator mode, separate negative resistor Cn = CA w0T / 5 | osc benches print freq_hz against the model | not yet (as R3; no model) |
| R5 two decisions per clock reach the logic as one | sign and threshold capture latches; threshold after phi1 (A's CDS output is valid in phi1), sign after phi2; mux holds each channel through the gap | bist_tb case with differing decisions; comp_offset with the mux toggling; unsaturated counts | not yet: no bist_tb, no comp_offset bench, no count |
| R6 passive references cannot settle kicks | weak-inversion unity-gain buffers for vag and vcm with 16 pF each | benches/bias_ref.sp kick residue; stability; idd | kick residue 0.003-0.069 mV over tt, slow_cold, fast_hot (bias_ref, run while designing the bias block, all three corners); buffer phase margins 83.3-87.6 deg (signoff run, stability); idd not yet (whole-IP operating point) |
| R7 a stopped generator hangs the controller | debounce of two equal decisions, period window 115-141 clocks, step bounds, reserved count 0 (rtl/bist_ctrl.sv) | bist_tb cases with a dead and a chattering generator | not yet as a bench: a scratch Icarus run gave 0 for 114- and 142-clock periods, 0 for thr stuck high and for no sign, 255 for no thr (not committed); benches/logic_demo.sp reads count 90 back at three corners |
| R8 reset leaves the OTAs open loop | OTAs in unity gain, caps charged to vag (generator: vpre), release on the gap edge, reconnect at p1 rise (latch Rl) | osc and phase benches print the state at release | osc3 scratch run at tt: release 144.5 mV against vpre - vag 146.0 mV (1%); phase benches not yet |
| R9 fixed precharge fails the drift rows | vpre - vag from the replica's divider: 0.125 VDD - 7.5 mV | drift rows at every corner; crossing runs | vpre - vag 145.9, 130.8, 161.3 mV at tt, slow_cold, fast_hot (bias_ref); drift rows not yet |
| R10 offsets in start level and part-period ramp | trip step (away, then toward the threshold) before settle; CDS in the analyzer | model_mc row; the model's offset sweep | not yet: no model |
| R11 CI wall time | S = 1 settle period; command benches bounded; CPU s per clock measured | first whole-IP run's CPU s per clock; .ci/run wall time | 0.39 s a clock for one biquad, 3.0 s with its decoder (notes/sim-cost-per-clock.md); a whole-IP estimate of 8-10 s a clock makes the nine phase runs exceed CI's time; .ci/run's wall time is in docs/datasheet.md |
| C1 analyzer offset accumulates every clock | correlated double sampling in the analyzer's first integrator: r1 stays on s1, OTA1 in unity gain in phi2 (n_ug1), CA and the bank reconnect in phi1 (t_cn1); named in docs/design.md and the control nets | model_mc with OTA offsets | fixed in the circuit; not shown yet: no model_mc run (pending) |
| C2 one phase or three per start, and pass | rule written for the full sequencer: one start runs phases 1, 2, 3; pass only if all three counts are in band; sdo returns the three counts, phase 1 first (docs/design.md, Logic interface) | logic bench case with a fault seen in phase 1 alone | not built yet: one start runs one phase; listed as `sequencer` in signoff/pending |
