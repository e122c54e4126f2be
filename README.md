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
BQ2), `biquad_hq` (BQ3, its own devices: the drawn cell), `mux3`, `comparator`, and the parent
levels `swdrv` (one kit inverter per switch net of a biquad), `bist_logic` (the logic through
d_cosim, generated with the Verilog wrappers by `scripts/gen_logic_io.py`) and the top level
`fumefilter`. The logic is `rtl/bist_top.sv` (capture, mux decode, input selection) around
`rtl/bist_ctrl.sv` (controller) and `rtl/sw_decode.sv` (one biquad's switch decode).
doc/design.md fixes the levels, the clocking, every control net and the logic's interface;
scripts/capdesign.py gives the capacitor ratios from the charge equations.

## Results

BQ3 is drawn (`make layout`); every figure here is of its schematic and names its run. With the drawn
BQ3 extracted, the gain at 1 kHz fails its -3.0 ± 0.6 dB at tt, slow_cold and fast_hot
(signoff/pending, bq3_layout). No figure comes from the model, which is not built yet. "signoff
sim" is one bench at one corner of `signoff/fumefilter.toml`; "scratch" is a single ngspice run made
while designing, not a bench of this tree.

| figure | value | limit | run |
|---|---|---|---|
| gain at 1 kHz, relative to DC | -3.207 dB (tt), -3.129 (slow_cold), -3.120 (fast_hot) | -3.0 ± 0.6 dB (schematic BQ3; with the drawn BQ3 extracted the row fails at every corner: signoff/pending) | the CI run below |
| largest OTA output excursion, 150 mV in | 180.85-181.15 mV over the three corners | ≤ 200 mV | the CI run below |
| filter-mode supply current, tt | 6.65 uA | ≤ 12 uA | the CI run below |
| least phase margin: every OTA loop broken inside its biquad's own network (39 loops: integrating, unity-gain and holding), the two reference buffers | 66.12 deg (tt), 60.83 (slow_cold), 66.38 (fast_hot) | ≥ 60 deg | the CI run below |
| comparator offset sigma, 30 samples, tt, fed by a real analyzer (BQ3 in CDS), A sampled at p1's fall | 1.40 mV | ≤ 2 mV | the CI run below |
| analyzer's own step a clock as a share of the typical count it moves, BQ1 / BQ2 / BQ3 as analyzer (the ramp through its share of the sampling cap) | 0.12 / 1.79 / 1.66 % (tt), 3.08 / 5.89 / 4.80 % (slow_cold), 2.55 / 3.93 / 3.95 % (fast_hot) | ≤ 5 % (architecture's budget: BQ2 at slow_cold misses, signoff/pending) | the CI run below |
| oscillator peak (half-peak farthest from 150 mV), drift | 140.84 / 140.75 / 141.41 mV at tt (osc1 / 2 / 3), 127.38-127.95 at slow_cold, 154.89-156.14 at fast_hot; drift at most 0.655 % (osc3, fast_hot) | 100-200 mV, < 3 % | the CI run below (100 ns maximum step) |
| phase counts against the computed typical counts 96 / 102 / 97 (scripts/bistcount.py) | every test phase fails its ±10 % band at tt, so a fault-free part has pass low: at tt 61 / 85 / 74 (phases 1 / 2 / 3; done at clocks 304, 457, 319), slow_cold 74 / 86 / 75, fast_hot 84 / 92 / 87. The stored and computed counts are still those of the netlists of commit ed537fc, whose runs read 91 / 100 / 97 at tt | 32-224 at tt (met), ±10 % of the stored typical count (missed at every corner: signoff/pending) | the CI run below, 4.8-9.2 CPU s a clock |
| integrated output noise (estimate from .noise) | 443 / 521 / 434 uV rms (tt / slow_cold / fast_hot) | ≤ 400 (stretch) | the CI run below |
| bias start-up: references and OTA bias lines within 1 % after a supply ramp from 0 V (1 us and 1 ms, no initial condition) | 57.0 us (tt), 83.9 (slow_cold), 34.6 (fast_hot) | ≤ 100 us | the CI run below |
| clock generator gap / lead | 9.66 / 6.02 ns at tt; 6.60 / 4.01 at fast_hot; 15.08 / 9.68 at slow_cold | ≥ 5 / ≥ 3 ns at fast_hot | signoff sim clkgen, tt 2026-12-24 01:34 UTC, fast_hot and slow_cold 2026-12-23 (before the comparator's clock moved to p1's fall; the phases did not move) |
| ideal gain at 1 kHz of the designed capacitor ratios | -3.005 dB | | `python3 scripts/scmodel.py` (ideal charge equations, not transistors) |

"The CI run below" is `.ci/run` on a clean clone of commit 0862606 (2026-12-25 07:52-09:24 UTC),
whose netlists, benches and configuration are this tree's: rc 0, SIGNOFF OPEN (every failure is on
the pending list). An earlier clean-clone run of 2595dee (06:00-07:45 UTC), with the same netlists
and benches, gave the same figures and ended SIGNOFF FAIL on three pending rows with nothing failing
under them (ota_pm, and two stretch rows that signoff does not take as pending rows), which 0862606
corrected.

**Simulation cost.** Filter mode: the gain bench costs 2.54 / 2.59 / 2.56 CPU s a simulated clock
(tt / slow_cold / fast_hot) in the CI run below, with all eight cores busy (2.12-2.18 in a quieter
signoff run of 2026-12-24 01:50-02:28 UTC), against the 2 s budget; one biquad in oscillator mode
0.87-1.04 s at 100 ns (the CI run below) against 0.5. Test mode: a 40-clock segment of phase 2 at tt costs
3.81 CPU s a clock at best (267 accepted points a clock, 50 ns maximum step, no forced
breakpoints), against the 3 s aim: missed after four recorded attempts; longer steps cost more
iterations a point, and 500 ns stops (notes/sim-cost-per-clock.md). The analyzer's held step agrees
between reltol 1e-3 and 1e-5; the trip's end does not (four clocks, 1.8 mV). The analyzer bench
costs 1.9-2.4 s a clock (the CI run below). The OTAs' output compensation, which the phase-margin row needs
(notes/stability-real-networks.md), lengthens their slew in reset and stopped three oscillator runs
at 500 ns, so the oscillator benches take 100 ns (notes/ota-compensation.md); it also moved the
analyzer's own step out of its budget until OTA1's share was switched out in analyzer mode
(notes/analyzer-output-cap.md). The lasting fix for both is in the OTA (a higher
folding-node pole), open. A whole phase run costs 5.1-5.2 CPU s a clock at tt and 4.8-9.2
over the corners (the CI run below) with ten forced breakpoints after each clock edge (which the
comparator's edges need: notes/test-mode-edge-breakpoints.md); at tt the phases end 304, 457 and
319 clocks after their starts. A histogram of a phase run's accepted points: 272 a clock, 110 of them in
the 30 ns after the two clock edges, 162 between them, where the 50 ns maximum step sets 154
(notes/sim-cost-per-clock.md).

doc/design_review.rst is the project's design-review table (R1-R33, C1, C2, F1, F2); doc/datasheet.md the
block figures; notes/ the design failures met, each with its cause and fix.

## Tools and commands

The project needs ngspice 45 with the kit's OSDI models, Verilator, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3, and **`signoff`**, the sign-off command installed on this machine kind: it
judges, and only a last line **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on
the pending list; it is not a sign-off).

- `make demo` — the main job: the filter at typical (gain at 1 kHz) and test phase 1's count at tt,
  with a PNG in build/demo/: each clock's G.v1, T.v2 and A.v1 at mid-φ1, done and the count's bits on
  sdo, and the count, the computed count and the gain in its title. It makes the project's venv
  (pytest, matplotlib) first. Its time is the phase run's: 342 clocks at about 5.5 CPU s a clock,
  about 31 minutes, with the gain run (about 13 CPU minutes) beside it on a second core. signoff sim
  exits non-zero there because phase1_agree has no value until the model exists (signoff/pending);
  the demo goes on to the PNG (make prints "Error 1 (ignored)" for that step), and fails where a run
  left no count or no gain. Run of the demo on a clean clone of commit ed537fc, whose netlists are
  not these, 2026-12-24 07:00-07:33 UTC (beside CI): rc 0, 34 minutes, 40 CPU minutes, count 91 against
  the computed 96, gain -3.134 dB; the PNG of the same figures from the run before it is
  doc/phase1_tt.png (scripts/plot_phase.py). On the netlists as committed phase 1 fails its band at tt.
- `make test` — everything CI checks, and what `.ci/run` calls: the logic built from source, the unit
  tests of the project's measurement and design code, then `signoff run`, whole, on each
  configuration in `signoff/`, and the pending list printed. SIGNOFF FAIL or ERROR fails it.
- `make logic` — the Verilator libraries of the logic for d_cosim (build/logic/).
- `make venv` — the project's Python packages (pytest, matplotlib) in build/venv, as `.ci/run` makes them.
- `python3 scripts/bistcount.py` — the typical counts of the three phases from the charge equations
  over the whole sequence, at each corner, with the start-up's share, δ's share and each count's
  slope; `--write` writes rtl/bist_bands.svh, `--check` (a unit test) fails where it is out of date.
- `make crossings` — outside CI: each block's shortest bench (osc1..3, stability, comp_offset, clkgen,
  bias_ref, limiter_iv, tgate_ron) at four corner crossings (benches/crossings.toml), then
  doc/crossings.md; about 52 minutes on 3 cores. Its one run so far (2026-12-24) found misses that
  signoff/pending lists; netlists changed under three of its four crossings.
- `make layout` — BQ3 (biquad_hq) drawn by layout/biquad_hq.tcl in Magic from the kit's device
  generators: build/layout/biquad_hq.gds (about 5 s). `signoff extract layout/biquad_hq.toml biquad_hq`
  matches it with its schematic; that configuration joins signoff/ once the osc3 bench runs on the drawn
  cell (signoff/pending, bq3_layout).
- `make trap` — a development aid outside CI: build/osdi_trap.so, preloaded into ngspice
  (`LD_PRELOAD=build/osdi_trap.so TRAP_LIMIT=20 ngspice -b run.sp`), prints every Newton iterate in
  which a kit MOS or poly resistor sees a terminal beyond the limit; it found the cause of the
  whole-IP runs' 'timestep too small' (notes/clkgen-schmitt-newton.md).
- `scripts/study.sh` — one whole-IP bench at tt with other run settings: the convergence study of
  notes/sim-cost-per-clock.md (outside CI).

`.ci/run` installs what the project uses into a venv of its own and runs `make test`. Its wall time
is printed at its end. The CI run below (commit 0862606; 8 cores, empty HOME, 2026-12-25
07:52-09:24 UTC) took 5,536 s (92 minutes), rc 0, SIGNOFF OPEN, 18 of 32 spec items passed, 120
unit tests passed. Its CPU total (user and system time of all its processes, /usr/bin/time) was
34,046 s, 567 CPU minutes; on 2 cores it would take at least 284 minutes, past the 120 minutes
(estimate, not run). The nine phase runs (4.8-9.2 CPU s a clock) are most of it; the
architecture's CI budget of 200 CPU minutes is missed by the cost a clock
(notes/sim-cost-per-clock.md).