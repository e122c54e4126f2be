# fumefilter

fumefilter is a sixth-order switched-capacitor Butterworth low-pass filter that tests itself: a
1.00 kHz cutoff from a 128 kHz clock, about 15 uW, in IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to
1.32 V, 0 to 70 C). It is the anti-alias stage of a coin-cell gas-sensor chip. In test mode its three
biquads are reused: one becomes a quadrature sine generator, the next is the device under test, and
the third a dual-slope signature analyzer whose 8-bit count the production tester reads back. The
technique follows "Reuse of Existing Resources for Analog BIST of a Switch Capacitor Filter" (Cota,
Carro, Renovell, Lubaszewski, Azais, Bertrand).

**State: first cut, not signed off.** Every block exists on transistors and the whole circuit starts
in ngspice (integrators preset), but it simulates too slowly for its benches to end within CI's
bounds, so no whole-circuit figure is measured yet. What is met and what is open is listed below and,
row by row, in `signoff/pending`.

## Block diagram

```
 in ─►[BQ1 Q=0.52]──►[BQ2 Q=0.71]──►[BQ3 Q=1.93]──┬─► out
  ▲    v1₁ v2₁         v1₂ v2₂         v1₃ v2₃     │
  └──── loop-back switch (test only) ◄─────────────┘
 v1₁ v1₂ v1₃ ─► 3:1 mux ─► StrongARM ─► SR ─► sign latch, threshold latch ─► logic (bist_ctrl)
 bias: iref ─► OTA biases, vcm 0.35 V and vag = VDD/2 (buffered), limiter replica, vpre
 clk 128 kHz ─► clkgen ─► φ1 φ2, early phases ─► phase decoders (one per biquad) ─► switches
```

| phase | generator | under test | analyzer |
|---|---|---|---|
| 1 | BQ1 | BQ2 | BQ3 |
| 2 | BQ2 | BQ3 | BQ1 (loop-back) |
| 3 | BQ3 | BQ1 (loop-back) | BQ2 |

Blocks, one file each in `spice/`: `bias`, `ota`, `tgate`, `clkgen`, `phasedec`, `limiter`,
`biquad_lq` (BQ1, BQ2), `biquad_hq` (BQ3), `mux3`, `comparator`, `bist_logic` (the logic through
d_cosim) and the top level `fumefilter`. The logic is `rtl/bist_ctrl.sv`. docs/design.md fixes the
levels, the clocking, every control net and the logic's interface; scripts/capdesign.py gives the
capacitor ratios from the charge equations.

## Results

Every figure is schematic (no block is drawn yet) and names its run. None is from the model, which
is not built yet.

| figure | value | limit | run |
|---|---|---|---|
| gain at 1 kHz, relative to DC | not measured | -3.0 ± 0.6 dB | gain bench: does not end within its 10-minute bound (notes/sim-cost-per-clock.md) |
| filter-mode supply current | not measured | ≤ 12 uA | idd bench: as gain |
| oscillator peak, drift | not measured | 100-200 mV, < 3 % | osc benches: the oscillator does not sustain yet (notes/osc-limiter-strength.md) |
| phase counts at tt | not measured | 32-224 | phase benches: as gain |
| least phase margin, every OTA feedback and both reference buffers | see docs/datasheet.md | ≥ 60° | stability bench, `signoff run`, three corners |
| ideal gain at 1 kHz of the designed capacitor ratios | -3.005 dB | | `python3 scripts/scmodel.py` (ideal charge equations, not transistors) |

docs/review.md is the project's design-review table; docs/datasheet.md the block figures.

## Tools and commands

The project needs ngspice 45 with the kit's OSDI models, Verilator, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3, and **`signoff`**, the sign-off command installed on this machine kind: it
judges, and only a last line **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on
the pending list).

- `make demo` — the main job: the filter at typical (gain at 1 kHz) and one test phase's count, with
  a PNG of the phase's waveforms in build/demo/. It does not end in reasonable time yet (about an hour
  of CPU or more for the gain run alone at the whole IP's present speed).
- `make test` — everything CI checks, and what `.ci/run` calls: the logic built from source, the unit
  tests of the measurement code, then `signoff run`, whole, on each configuration in `signoff/`, and
  the pending list printed. SIGNOFF FAIL or ERROR fails it.
- `make logic` — the Verilator library of the logic for d_cosim (build/logic/).

`.ci/run` installs what the project uses into a venv of its own and runs `make test`. Its wall time
is printed at its end; the last full run is recorded in docs/datasheet.md.
