# fumefilter

fumefilter is a sixth-order switched-capacitor Butterworth low-pass filter that tests itself: a
1.00 kHz cutoff from a 128 kHz clock, about 15 uW, in IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to
1.32 V, 0 to 70 C). It is the anti-alias stage of a coin-cell gas-sensor chip. In test mode its three
biquads are reused: one becomes a quadrature sine generator, the next is the device under test, and
the third a dual-slope signature analyzer whose 8-bit count the production tester reads back. The
technique follows "Reuse of Existing Resources for Analog BIST of a Switch Capacitor Filter" (Cota,
Carro, Renovell, Lubaszewski, Azais, Bertrand).

**State: first cut, not signed off.** Every block is on transistors and kit parts; the switch decode
is synthesisable logic in the logic's d_cosim library, entering the analog through one kit inverter a
control net. What is met and what is open is listed below and, row by row, in `signoff/pending`.

## Block diagram

```
 in ─►[BQ1 Q=0.52]──►[BQ2 Q=0.71]──►[BQ3 Q=1.93]──┬─► out
  ▲    v1₁ v2₁         v1₂ v2₂         v1₃ v2₃     │
  └──── loop-back switch (test only) ◄─────────────┘
 v1₁ v1₂ v1₃ ─► 3:1 mux ─► StrongARM + SR latch ─► q ─► logic (captures thr at p2↑, sgn at p1↑)
 bias: iref ─► OTA biases, vcm 0.35 V and vag = VDD/2 (buffered), limiter replica, vpre
 clk 128 kHz ─► clkgen ─► p1 p2 p1e p2e, cmpclk ─► logic: controller and switch decode
                                  ─► one kit inverter per control net ─► switches
```

| phase | generator | under test | analyzer |
|---|---|---|---|
| 1 | BQ1 | BQ2 | BQ3 |
| 2 | BQ2 | BQ3 | BQ1 (loop-back) |
| 3 | BQ3 | BQ1 (loop-back) | BQ2 |

Blocks, one file each in `spice/`: `bias`, `ota`, `tgate`, `clkgen`, `limiter`, `biquad_lq` (BQ1,
BQ2), `biquad_hq` (BQ3, its own devices: the cell to be drawn), `mux3`, `comparator`, and the parent
levels `swdrv` (one kit inverter per switch net of a biquad), `bist_logic` (the logic through
d_cosim, generated with the Verilog wrappers by `scripts/gen_logic_io.py`) and the top level
`fumefilter`. The logic is `rtl/bist_top.sv` (capture, mux decode, input selection) around
`rtl/bist_ctrl.sv` (controller) and `rtl/sw_decode.sv` (one biquad's switch decode).
doc/design.md fixes the levels, the clocking, every control net and the logic's interface;
scripts/capdesign.py gives the capacitor ratios from the charge equations.

## Results

Every figure is schematic (no block is drawn yet) and names its run; none comes from the model, which
is not built yet. "signoff sim" is one bench at one corner of `signoff/fumefilter.toml`; "scratch"
is a single ngspice run made while designing, not a bench of this tree.

| figure | value | limit | run |
|---|---|---|---|
| gain at 1 kHz, relative to DC | -3.048 dB (tt), -3.080 (slow_cold), -3.010 (fast_hot); DC gain 0.9996, 0.9989, 0.9998 | -3.0 ± 0.6 dB (BQ3 extracted: not drawn yet, so schematic) | signoff sim gain, 2026-12-23 08:34-09:07 UTC |
| largest OTA output excursion, 150 mV in | 189.2 / 189.7 / 190.3 mV (tt / slow_cold / fast_hot) | ≤ 200 mV | the same runs |
| filter-mode supply current, tt | 6.61 uA | ≤ 12 uA | signoff sim idd, 08:34-08:41 UTC |
| phase counts | phase 2 at tt: count 1 (A moved about 1 mV a clock, running and holding: the analyzer's own charge, since reworked, see the next row; the phases are not rerun since); phases 1 and 3 stop at clocks 201 and 221 | 32-224 at tt, ±10 % | signoff sim phase1..3 at tt, 2026-12-23 15:33-16:05 UTC (signoff/pending) |
| analyzer's own step a clock, δ/r (BQ1 / BQ2 / BQ3 as analyzer) | +0.74 / +1.01 / +1.92 % (tt); +1.64 / +1.93 / +2.06 % (slow_cold); -1.77 / -1.94 / -0.34 % (fast_hot); cn1 opens 4.56 / 8.70 / 2.52 ns before A's channel; held A moves under 0.08 mV a clock | 2.14 / 1.38 / 1.14 % (architecture; not met for BQ2 and BQ3, notes/analyzer-charge-per-clock.md) | signoff sim analyzer: tt 2026-12-24 00:11-00:18 UTC, fast_hot 00:05-00:10, slow_cold 2026-12-23 23:59-00:04 (with 2 fF on the StrongARM's inner nodes, since 5 fF) |
| oscillator peak (half-peak farthest from 150 mV), drift | 140.08 / 139.86 / 141.02 mV at tt (osc1/2/3); 126.95 (osc1, slow_cold); 154.99 / 154.90 / 155.95 at fast_hot; drift 0.107-0.886 %; 1002-1017 Hz | 100-200 mV, < 3 % | signoff sim osc1..3, 09:52-10:05 UTC; osc2 and osc3 at slow_cold stop with 'timestep too small' (signoff/pending) |
| least phase margin, OTA loops and reference buffers | 73.6-75.3 deg | ≥ 60 deg | signoff sim stability at three corners, 2026-12-23 06:30 UTC (the loops around ideal networks; the real networks come with the corners work) |
| comparator offset sigma, 30 samples, tt | 1.91 mV (offsets -3.51 to +3.90 mV), fed by a real analyzer (BQ3 in CDS), default-size channels, A sampled at p1's fall | ≤ 2 mV | signoff sim comp_offset at tt, 2026-12-24 00:35-01:10 UTC |
| comparator decision at the flip (input within one 1 mV step) | 5.54-6.75 ns in a window (p1's fall to p2's rise) of 8.8-10.0 ns over the 30 samples at tt; 10.4 ns in 14.3 ns at slow_cold (nominal, 2026-12-24 01:17-01:21 UTC) | within the gap | signoff sim comp_offset at tt, 2026-12-24 00:35-01:10 UTC |
| clock generator gap / lead | 6.61 / 4.07 ns at fast_hot; 14.96 / 9.54 at slow_cold | ≥ 5 / ≥ 3 ns at fast_hot | signoff sim clkgen, 08:31 UTC |
| integrated output noise (estimate from .noise) | 565 / 633 / 574 uV rms | ≤ 400 (stretch) | signoff sim noise, 04:29 UTC |
| ideal gain at 1 kHz of the designed capacitor ratios | -3.005 dB | | `python3 scripts/scmodel.py` (ideal charge equations, not transistors) |

**Simulation cost.** The gain bench's 258-clock run costs 2.49 CPU s a simulated clock at tt, 122
accepted points a clock (signoff sim on a loaded machine, 08:34-08:50 UTC), against the 2 s budget:
missed after four recorded attempts (notes/sim-cost-per-clock.md). One biquad in oscillator mode with
its clock generator and drivers costs 0.66-0.92 s a clock against 0.5. Test mode now costs about 4 CPU s a
clock (6.7 on a loaded machine) at a 50 ns maximum step, against 60-160 before: Newton had stalled on
current unknowns near zero (notes/test-mode-newton-abstol.md), mended with abstol 1e-9. The first
phase runs then showed two design failures, both mended: the comparator's kickback drove the
analyzer 6 mV a clock (the mux now holds the sample through the decision;
notes/analyzer-comparator-kickback.md), and switch edges were lost at the logic when two phase
inputs arrived within 1 ns (notes/logic-cosim-event-spacing.md). Phase 2 now ends at tt (count 1,
above); phases 1 and 3 and osc3 at tt still stop where an OTA's iterates run away within a long
step (notes/test-mode-edge-breakpoints.md); the phase benches are bounded at 4 minutes in CI.

doc/design_review.rst is the project's design-review table (R1-R20, C1, C2); doc/datasheet.md the
block figures; notes/ the design failures met, each with its cause and fix.

## Tools and commands

The project needs ngspice 45 with the kit's OSDI models, Verilator, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3, and **`signoff`**, the sign-off command installed on this machine kind: it
judges, and only a last line **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on
the pending list; it is not a sign-off).

- `make demo` — the main job: the filter at typical (gain at 1 kHz) and one test phase's count,
  with a PNG of the phase's waveforms (G.v1, T.v2, A.v1, done and the count's bits on sdo) in
  build/demo/. Its gain run ends (about 15 minutes); its phase run ends for phase 2 only (above).
- `make test` — everything CI checks, and what `.ci/run` calls: the logic built from source, the unit
  tests of the project's measurement and design code, then `signoff run`, whole, on each
  configuration in `signoff/`, and the pending list printed. SIGNOFF FAIL or ERROR fails it.
- `make logic` — the Verilator libraries of the logic for d_cosim (build/logic/).
- `make trap` — a development aid outside CI: build/osdi_trap.so, preloaded into ngspice
  (`LD_PRELOAD=build/osdi_trap.so TRAP_LIMIT=20 ngspice -b run.sp`), prints every Newton iterate in
  which a kit MOS or poly resistor sees a terminal beyond the limit; it found the cause of the
  whole-IP runs' 'timestep too small' (notes/clkgen-schmitt-newton.md).
- `scripts/study.sh` — one whole-IP bench at tt with other run settings: the convergence study of
  notes/sim-cost-per-clock.md (outside CI).

`.ci/run` installs what the project uses into a venv of its own and runs `make test`. Its wall time
is printed at its end; the last clean-clone run (commit 6846d18) took 27 minutes on 8 cores (SIGNOFF OPEN, 10 of 28 spec
items passed).
