# fumefilter: design of the first cut

This page fixes what the blocks agree on: signal levels, clocking, the switch topology of a biquad,
every control net with the condition that turns it on, and the logic's interface. Sizes inside a
block are in that block's netlist, with the reason beside each device.

## Levels

| net | value at typical | made by |
|---|---|---|
| vag | VDD/2 (0.600 V), the signal ground | `bias`, unity-gain buffer, decoupled |
| vcm | 0.35 V, every OTA's non-inverting input and every summing-node reference | `bias`, unity-gain buffer, decoupled |
| vpre | vag + 150 mV, the generator's precharge | `bias`, limiter replica |
| vlimp, vlimn | gates of the limiter's PMOS and NMOS clamps: a clamp carries the replica's current when v1 stands 150 mV above (below) vag | `bias`, limiter replica |
| vbp vbn vcp vcn | OTA bias: PMOS current source, NMOS current sink, PMOS and NMOS cascode gates | `bias` |
| iref | 200 nA into the pin, from the bench | bench |

Signal voltages are taken against vag. A summing node sits at vcm; an integrating capacitor holds
vag − vcm when its output is at vag.

## Clocking (clkgen)

clk is 128 kHz, 50% duty. φ1 (p1) is the clk-high phase and φ2 (p2) the clk-low phase, each inside
its half with a non-overlap gap at both ends. The early phases p1e and p2e rise with p1 and p2 and fall
before them (bottom-plate sampling: switches on a summing node or on vcm open first). b suffixes are
complements. cmpclk = NOR(p1e, p2e): the comparator evaluates from the fall of an early phase to the
rise of the other phase, and resets while either early phase is high.

```
clk   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________/‾‾‾‾‾
p1    __/‾‾‾‾‾‾‾‾‾‾‾\__________________________/‾‾
p1e   __/‾‾‾‾‾‾‾‾‾\____________________________/‾‾
p2    __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
p2e   __________________/‾‾‾‾‾‾‾‾‾‾‾‾\____________
cmpclk‾‾\__________/‾‾‾‾\__________/‾‾‾‾‾‾‾‾\______
```

Gap (p1 fall to p2 rise, p2 fall to p1 rise): at least 60 ns at fast_hot and at least the logic's
clock-to-switch delay + 20 ns; the logic changes its outputs at lclk rise, inside the gap before p1.

## Biquad (biquad_lq for BQ1 and BQ2, biquad_hq for BQ3)

Two stray-insensitive SC integrators. Integrator 1 (OTA1, output v1, summing node s1, integrating
capacitor CA from s1 to node a1) transfers charge in φ1; integrator 2 (OTA2, output v2, summing node
s2, CB from s2 to a2) transfers in φ2. Per clock, with a = C12/CA, b = C21/CB, c = Cin/CA,
d = CQ/CA:

    (1 + d) v1[n] = v1[n-1] - a v2[n-1] + c u[n-1]        (φ1)
             v2[n] = v2[n-1] + b v1[n]                      (φ2)

DC gain c/a = 1 (Cin = C12). The poles are placed at exp(s T) of the Butterworth poles
(scripts/capdesign.py). Dynamic-range scaling sets |v1/v2| at f0 = ρ: ρ1 = 2.2, ρ2 = 2.57, ρ3 = 1.2,
so that a 200 mV generator keeps the biquad under test within vag ± 200 mV and the three typical
counts stay clear of the ramp's stalls.

Branches of integrator 1. Their right plates share node r1, switched to vcm (r1v) or to s1 (r1s):
- Cin, left plate l_in: from `in` (previous biquad's v2), `aux` (next biquad's v1, the ramp) or vag.
  Filter mode: non-inverting, delayed (samples `in` in φ2, vag in φ1).
- C12, left l_fb: from v2 in φ1, vag in φ2 (inverting feedback, filter and oscillator modes).
- CQ (damping), left l_q: from v1 in φ1, vag in φ2 (filter mode only).
- Cn (negative resistor, φ1/φ2 swapped), left l_n: from v1 in φ2, vag in φ1 (oscillator only).
- Cx couples the limiter node x into s1; the limiter clamps v1 to x.
- Analyzer bank Cbk, between nodes sb (to s1 or vcm) and ab (to a1 or vag).
Branch of integrator 2: C21, left l_21: from v1 in φ1, vag in φ2; right r2 to vcm (r2v) or s2 (r2s).

Analyzer mode uses correlated double sampling: r1 stays on s1, OTA1 is in unity gain during φ2
(ug1) while a1 floats, and CA (with the bank) reconnects to v1 in φ1 (cn1). The sampled charge is
taken against the OTA's own input level, so its offset does not accumulate. A.v1 is therefore valid
in φ1 and the gap after it, where the comparator reads it.

## Control nets (phasedec, one instance per biquad)

Inputs: p1 p1b p2 p2b p1e p1eb p2e p2eb, the biquad's mode m1 m0, pre, and the analyzer controls
dpol, aux, run (shared). Modes: F = 00 filter, O = 01 oscillator, A = 10 analyzer, R = 11 reset.
Re is R as the logic drives it (changes at clk rise); Rl is R latched transparently while p1 is high
(changes at p1 rise). RR = Re & Rl, NR = !Re & !Rl. Every mode change thus releases reset switches on
the early edge (clk rise) and reconnects the capacitors on the late one (p1 rise), never both on.

`t_` nets drive transmission gates and come in both polarities (name and nameb); `n_` nets drive
NMOS-only switches on nodes near vcm (one polarity).

| net | on when | switch |
|---|---|---|
| n_ug1 | RR, or A & p2e | OTA1 unity gain, v1–s1 |
| t_cn1 | NR & (F or O), or NR & A & p1 | a1–v1 |
| t_rv1 | RR & !pre | a1–vag |
| t_rp1 | RR & pre | a1–vpre |
| n_r1v | (F or O) & p2e, or R | r1–vcm |
| n_r1s | (F or O) & p1e, or A | r1–s1 |
| t_lin | F & p2, or A & run & !aux & (dpol ? p2 : p1) | l_in–in |
| t_lax | A & run & aux & (dpol ? p2 : p1) | l_in–aux |
| t_lvg | F & p1, or O, or R, or A & !run, or A & run & (dpol ? p1 : p2) | l_in–vag |
| t_fv2 | (F or O) & p1 | l_fb–v2, and l_21–v1 (C21) |
| t_fvg | !(F or O), or p2 | l_fb–vag, and l_21–vag |
| t_qv1 | F & p1 | l_q–v1 |
| t_qvg | !F, or p2 | l_q–vag |
| t_nv1 | O & p2 | l_n–v1 |
| t_nvg | !O, or p1 | l_n–vag |
| t_lim | O | limiter gates to vlimp / vlimn (else to vdd / vss: clamps off); its complement closes x–vag |
| t_bk | A | sb–s1 (NMOS), ab–a1; its complement parks sb at vcm and ab at vag |
| t_cn2 | NR & (F or O) | a2–v2 |
| t_rv2 | RR, or A | a2–vag, and (NMOS) OTA2's unity gain v2–s2 |
| n_r2v | (F or O) & p1e, or R, or A | r2–vcm |
| n_r2s | (F or O) & p2e | r2–s2 |

Nets with equal conditions share one driver (the table names each once). Pairs on one plate
(lin/lax/lvg, fv2/fvg, qv1/qvg, nv1/nvg, r1v/r1s, r2v/r2s, cn/ug) are
never on together: one side is gated by p1 and the other by p2, and the mode bits change only in the
gap where both are low.

## Comparator path

mux3 connects v1 of the analyzer A to cmp_in from p1 rise to p2 rise, and v1 of the generator G
from p2 rise to p1 rise (sel1 sel0 = phase index: 01 phase 1, 10 phase 2, 11 phase 3, 00 idle).
Phase p: G = BQp, A = the biquad two after it in the ring (phase 1: G = BQ1, A = BQ3; phase 2:
G = BQ2, A = BQ1; phase 3: G = BQ3, A = BQ2). The StrongARM compares cmp_in with vag while cmpclk
is high; an SR latch holds the decision; the threshold latch (kit sg13g2_dlhq_1) is transparent
while cmpclk is high in A's window (after p1e falls), the sign latch while cmpclk is high in G's
window (after p2e falls). thr = 1 when A.v1 is above vag; sgn = 1 when G.v1 is above vag. The logic
reads both at lclk rise, in the gap after p2: thr from this clock's phi1, sgn from its phi2. cen = 0 holds the
comparator in reset (filter mode).

## Logic interface (rtl/bist_ctrl.sv, via d_cosim)

Inputs: clk, rst_n, sen, sdi, start, sgn, thr. Outputs (change at lclk rise, in the gap before p1): m1_1 m0_1 m1_2 m0_2
m1_3 m0_3, pre1 pre2 pre3, dpol, aux, run, lb (loop-back BQ3.v2 → BQ1 input), tin (test mode:
filter input disconnected), sel1 sel0, cen, sdo, done, pass.

Configuration, shifted in on sdi while sen is high, MSB first: [7:6] phase index, [5:4] BQ3 mode,
[3:2] BQ2 mode, [1:0] BQ1 mode. While idle the biquads are in filter mode with tin = lb = 0.
A start runs one test phase: reset (4 clocks, all modes R, pre on G) → trip (A ramps away from the
threshold with dpol inverted until thr reads 0 twice and 4 clocks more, then toward it until thr
reads 1; then holds, run = 0) → settle (S whole G periods, S = 1) → integrate (run = 1, aux = 0,
dpol = debounced sign, one G period from a rising sign change to the next) → ramp (aux = 1,
counter +1 each clock until thr reads 1, saturating at 255). A sign change counts after two equal
decisions; every G period in settle and integrate must be 128 ± 13 clocks, and each step has a clock
bound; a violation stores the reserved count 0. The count is then shifted out on sdo (MSB first)
while sen is high; done rises. The band compare and pass come with the full sequencer; until then
pass stays low. S = 1 in this first cut (run length, R11).

The logic's clock is lclk = clk & !p2 (a kit NOR of clk's complement and p2 in the top level): it
rises when p2 has fallen, so its outputs change inside the gap before p1, and the sign latch, loaded
after p2e falls, is read in the same gap.

Rule for the full sequencer (not built yet): one start runs all three phases in the order 1, 2, 3;
pass is high only if all three counts lie in their bands; sdo then returns the three counts, phase 1
first, each MSB first. A part whose fault shows in phase 1 alone (BQ2's damping capacitor 50% high:
BQ2 is generator and analyzer in phases 2 and 3, with its damping off) must read pass low; the
logic's bench holds that case.
