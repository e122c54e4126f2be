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

RESULTS_TABLE

doc/design_review.rst is the project's design-review table (R1-R20, C1, C2); doc/datasheet.md the
block figures; notes/ the design failures met, each with its cause and fix.

## Tools and commands

The project needs ngspice 45 with the kit's OSDI models, Verilator, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3, and **`signoff`**, the sign-off command installed on this machine kind: it
judges, and only a last line **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on
the pending list; it is not a sign-off).

- `make demo` — the main job: the filter at typical (gain at 1 kHz) and one test phase's count,
  with a PNG of the phase's waveforms (G.v1, T.v2, A.v1, done and the count's bits on sdo) in
  build/demo/. DEMO_TIME
- `make test` — everything CI checks, and what `.ci/run` calls: the logic built from source, the unit
  tests of the project's measurement and design code, then `signoff run`, whole, on each
  configuration in `signoff/`, and the pending list printed. SIGNOFF FAIL or ERROR fails it.
- `make logic` — the Verilator libraries of the logic for d_cosim (build/logic/).
- `scripts/study.sh` — one whole-IP bench at tt with other run settings: the convergence study of
  notes/sim-cost-per-clock.md (outside CI).

`.ci/run` installs what the project uses into a venv of its own and runs `make test`. Its wall time
is printed at its end; CI_TIME
