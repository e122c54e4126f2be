# fumefilter: datasheet (first cut; BQ3 drawn, figures of its schematic)

BQ3 is drawn (layout/biquad_hq.tcl); every figure here is of its schematic and names its run. With the
drawn BQ3 extracted, the gain at 1 kHz fails its -3.0 ± 0.6 dB at tt, slow_cold and fast_hot
(signoff/pending, bq3_layout). The whole-circuit figures
(gain and swing at three corners, supply current at tt, the oscillators at the corners where their
runs end) are in the README's results table with their runs; no test phase's count is valid yet
(signoff/pending says why). The block sections below name older runs: the clock generator's Schmitt
caps (now 40 and 10 fF), the comparator's timing (A sampled at p1's fall), the OTA's 0.15 pF output
compensation and the stability bench on the biquads' own networks came after them, and the README's
table has those figures. Corners: tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C), fast_hot (ff, 1.32 V, 70 C).

## Filter (design values)

| item | value | source |
|---|---|---|
| response | sixth-order Butterworth low-pass, three biquads (Q 0.52, 0.71, 1.93), all f0 = 1.00 kHz | scripts/capdesign.py (poles placed at exp(sT)) |
| gain at 1 kHz relative to DC, ideal charge equations | -3.005 dB | `python3 scripts/scmodel.py` |
| largest internal swing at 150 mV input, 300 Hz-2 kHz, ideal | 171 mV (BQ1's v1 near 1 kHz) | ideal charge equations (scmodel.step), not transistors |
| unit capacitor | 25 fF cap_cmim | doc/design.md |
| biquad coefficients on transistors (BQ3, tt) | within 0.6% of the ideal ones | scratch fit, notes/biquad-start-state.md |

## OTA (spice/ota.spice)

Weak-inversion PMOS-input folded cascode, 11 devices. benches/ota_ac.sp (signoff sim at each corner,
while designing the block):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| supply current, uA | 0.728 | 0.676 | 0.787 |
| DC gain at vag, dB | 64.4 | 64.5 | 63.8 |
| DC gain at vag - 250 mV, dB | 61.8 | 62.3 | 61.1 |
| unity-gain frequency (0.3 pF), MHz | 3.00 | 3.11 | 2.79 |
| settling error 3.5 us after a step, 2.8 pF feedback, % | 0.016 | 0.005 | 0.033 |

At ff, 1.08 V, 70 C (a crossing) the gain at vag - 250 mV is 57.6 dB (notes/ota-swing-fast-hot-low-supply.md).

## Stability (benches/stability.sp, signoff run)

Loop broken at the amplifier's input; each OTA with CA 0.22 pF and 2.5 pF (analyzer bank) and in
unity gain, each reference buffer with its decoupling. The biquads' own networks (CA 0.19-0.42 pF,
CB 0.61-1.31 pF) lie between the two integrator cases; they are not each simulated.

| phase margin, deg | tt | slow_cold | fast_hot |
|---|---|---|---|
| integrator, CA 0.22 pF | 78.7 | 78.1 | 79.4 |
| analyzer, CA 2.5 pF | 75.1 | 74.3 | 76.0 |
| unity gain | 74.4 | 73.6 | 75.3 |
| vag buffer | 84.1 | 84.9 | 83.3 |
| vcm buffer | 86.8 | 87.6 | 87.0 |
| least (row ota_pm, >= 60) | 74.4 | 73.6 | 75.3 |

## References (benches/bias_ref.sp through benches/crossings.toml and benches/bias_start.sp, signoff sim at each corner, 2026-12-25)

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vag, mV (VDD/2 ± 15) | 599.95 | 540.17 | 659.88 |
| vcm, mV (350 ± 50) | 353.95 | 321.67 | 385.41 |
| vpre - vag, mV | 143.98 | 127.71 | 160.47 |
| bias block current with iref, uA (budget 3.0) | 2.15 | 1.99 | 2.38 |
| worst kick residue after half a clock, mV (0.1) | 0.049 | 0.043 | 0.068 |
| start-up from 0 V: references and OTA bias lines within 1 %, us after the ramp, worse of 1 us and 1 ms (row bias_start, ≤ 100) | 57.0 | 83.9 | 34.6 |

## Clock generator (spice/clkgen.spice, benches/clkgen.sp)

Two RC delays (kit rppd into 100 fF MIM) into Schmitt triggers, one gate an output; 38 MOS. Each
Schmitt trigger's output carries 20 fF of MIM and its stack nodes 5 fF each, so that the solver's
iterates stay bounded at the trip point (notes/clkgen-schmitt-newton.md).
`signoff sim ... clkgen` at each corner, 2026-12-23 08:09 UTC (edges at reltol 1e-4):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| non-overlap gap p1 fall to p2 rise / p2 fall to p1 rise, ns | 9.71 / 9.81 | 15.02 / 15.32 | 6.63 / 6.75 |
| early lead p1e / p2e, ns | 5.97 / 6.30 | 9.42 / 10.02 | 4.02 / 4.27 |
| comparator window (cmpclk rise to the other phase's rise), ns | 15.3 / 15.8 | 23.8 / 24.8 | 10.4 / 10.8 |
| supply current, uA | 0.082 | 0.075 | 0.102 |
| accepted time points a clock, alone, at the whole IP's settings (reltol 1e-3, chgtol 1e-13) | 74 | 74 | 71 |

The clock generator's own budget is 60 points a clock (notes/clkgen-points-budget.md); it is missed.

## Comparator and mux (spice/comparator.spice, spice/mux3.spice, benches/comp_offset.sp)

PMOS-input StrongARM with a NAND clock gate and an SR latch (21 MOS); the logic captures the latch's
q. The mux is three transmission gates. `signoff sim ... comp_offset`, 2026-12-23 04:16-04:28 UTC:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset sigma over 30 fixed-seed mismatch samples, mV (row comp_offset_sigma, at most 2) | 1.54 | - | - |
| offset, nominal devices, mV | -0.75 | +0.25 | -1.75 |
| decision time for an input within 0.5 mV of the threshold, ns | 3.7 | 6.2 | 2.9 |

## Oscillator mode (spice/limiter.spice, the replica in spice/bias.spice, scripts/oscdesign.py)

Cn = 2.3 fF and Cx = 460 fF in all three biquads; the replica carries I0 = 12.5 nA a side in 160
clamp fingers. Predicted by scripts/oscdesign.py from the limiter's measured I-V (benches/limiter_iv.sp,
2026-12-23 04:34 UTC): amplitude 142.2 mV at tt, 128.8 at slow_cold, 152.2 at fast_hot (vpre - vag
144.0, 127.7, 160.5 mV); envelope time constant 0.39-0.42 ms (BQ1), 0.33-0.37 (BQ2), 0.74-0.80
(BQ3); drift at most 1.0 %; frequency 1013, 1004 and 1002 Hz. On the transistor benches (signoff sim,
2026-12-23 09:52-10:05 UTC):

| figure | tt (osc1 / osc2 / osc3) | slow_cold | fast_hot |
|---|---|---|---|
| peak (half-peak farthest from 150 mV), mV | 140.08 / 139.86 / 141.02 | 126.95 / stops / stops | 154.99 / 154.90 / 155.95 |
| drift, % | 0.141 / 0.107 / 0.208 | 0.143 / - / - | 0.467 / 0.361 / 0.886 |
| frequency, Hz | 1014.6 / 1005.8 / 1002.2 | 1012.9 / - / - | 1016.7 / 1007.9 / 1004.2 |
| release against vpre - vag, mV | 142.60 / 142.55 / 142.94 against 144.52 | 128.84 against 128.19 | 159.28 / 159.18 / 159.71 against 160.88 |

"stops": the run ends with 'timestep too small' (notes/clkgen-schmitt-newton.md, signoff/pending).

## Logic (rtl/bist_top.sv, rtl/bist_ctrl.sv, rtl/sw_decode.sv through d_cosim)

The controller, the switch decode of each biquad, the mux decode and the capture of the comparator's
decisions, in one Verilator library (build/logic/bist_wrap.so): 9 inputs, 127 outputs in four
vectors of 31-32 bits, each output through one kit inverter (sg13g2_inv_1) into the analog. The
logic's clock is the fall of p2. The first cut's bench of the controller alone (count 90 read back at
three corners) was written for its old ports and is gone; the phase benches, which run the logic
now, do not end yet.

## CI

`.ci/run` on a clean clone of commit 37d4053 (2026-12-23, 8 cores, HOME unset): 941 s wall (16
minutes), the 46 unit tests passed, and `signoff run` ended SIGNOFF OPEN with 8 of 28 spec items
passed: gain_1k (-3.080 to -3.010 dB over three corners, schematic), gain_1k_tt (-3.048 dB), swing
(189.2-190.3 mV), idd_filter (6.61 uA), osc1_peak (126.95-154.99 mV), osc1_drift (at most 0.467 %),
ota_pm (73.6 deg) and comp_offset_sigma (1.49 mV over 30 samples, with the SR latch's new wire
loads). Every other item stands in signoff/pending: osc2 and osc3 at slow_cold stop with 'timestep
too small', the phase benches end at their 3-minute bounds, and the model, logic-bench and flow rows
have no bench yet; the noise stretch row was printed. Two-core time is not measured: the spec check took 915 s on
8 cores, at most about 122 CPU minutes, so about an hour on two if the runs pack well (an estimate).
