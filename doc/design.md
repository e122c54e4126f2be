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
its half with a non-overlap gap at both ends. The early phases p1e and p2e rise with p1 and p2 and
fall at the clock edge, a lead before them (bottom-plate sampling: switches on a summing node or on
vcm open first). cmpclk = NOR(p1e, p2e): the comparator evaluates from the fall of an early phase
to the rise of the other phase (lead + gap), and resets while either early phase is high.

```
clk   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________/‾‾‾‾‾
p1    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾
p1e   __/‾‾‾‾‾‾‾‾‾‾‾‾\_________________________/‾‾
p2    ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
p2e   ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
cmpclk‾‾\___________/‾‾‾‾\________________/‾‾‾‾\__
```

Inside clkgen, d1 is clk delayed by the lead and d2 is d1 delayed by the gap, each a kit rppd
resistor charging a 100 fF MIM cap into a Schmitt trigger; p1 = d1 & d2, p2 = !d1 & !d2,
p1e = clk & d2, p2e = !clk & !d2, each one gate. Lead and gap (benches/clkgen.sp, tight
tolerances): 4.0 and 6.6 ns at fast_hot, 6.0 and 9.7 ns at tt, 9.7 and 15.1 ns at slow_cold. Each
Schmitt output carries 40 fF and each of its stack nodes 10 fF: at a trip point the loop's gain is
unbounded, and the kit's PSP has no voltage limiting in Newton, so these caps keep the solver's
iterates bounded at the nanosecond steps taken on the RC ramps (notes/clkgen-schmitt-newton.md). The
gap protects the drivers' skew (every switch net leaves the logic at one instant and passes one kit
inverter) and, with the lead, the comparator's decision window.

The logic's clock is lclk = clk & !p2, made inside the logic: it rises when p2 falls (clk already
high), so the controller's registers and every output change in the gap before p1.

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

## Control nets (the logic's switch decode, rtl/sw_decode.sv, one instance per biquad)

The decode is combinational in the phases p1 p2 p1e p2e (from clkgen, through the logic's input
pins) and the biquad's mode (a register of the controller, changing on lclk). Every net below, and
the complement of every `t_` net, is a logic output of its own and enters the analog through one
kit inverter (sg13g2_inv_1, spice/swdrv.spice), so all switches of one phase edge move at one
instant. The logic's boundary (wrapper, node lists, inverters) is generated from one table by
scripts/gen_logic_io.py; the outputs leave d_cosim in vectors of at most 32 bits.

Modes: F = 00 filter, O = 01 oscillator, A = 10 analyzer, R = 11 reset. Re is R as the register
holds it (changes at lclk, in the gap after p2); Rl is R registered at the rise of p1. RR = Re & Rl,
NR = !Re & !Rl. A mode change thus opens the reset switches in the gap after p2 and reconnects the
capacitors at the next rise of p1, never both on. `t_` nets drive transmission gates (name and
nameb); `n_` nets drive NMOS-only switches on nodes near vcm.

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

C21's switches share C12's nets (t_fv2, t_fvg). Cx's plate on s1 follows t_lim (on s1) and
t_limb (parked at vcm). Pairs on one plate
(lin/lax/lvg, fv2/fvg, qv1/qvg, nv1/nvg, r1v/r1s, r2v/r2s, cn/ug) are
never on together: one side is gated by p1 and the other by p2, and the mode bits change only in the
gap where both are low.

## Comparator path

mux3 is three transmission gates onto cmp_in; their enables come from the logic (rtl/bist_top.sv):
v1 of the analyzer A from p1 rise to p2 rise (pa = p1 | !clk & !p2), v1 of the generator G from p2
rise to p1 rise; idle (phase index 00) none. Each channel is also gated by cmpclk inside mux3 (kit
NOR2 and NAND2): it opens as cmpclk rises, and the comparator's copy switch on inn opens with it,
so the StrongARM, whose clock is four inverters later, decides on samples held on matched 100 fF
caps and its kickback stays off the biquads' v1 nodes and vag (notes/analyzer-comparator-kickback.md).
Phase p: G = BQp, A = the biquad two after it in the
ring (phase 1: G = BQ1, A = BQ3; phase 2: G = BQ2, A = BQ1; phase 3: G = BQ3, A = BQ2). The
StrongARM compares cmp_in with vag while cmpclk and cen are high; an SR latch holds the decision
(q = 1: cmp_in above vag). The logic captures q at the rise of p2 as thr (A's decision, made after
p1e fell, while A.v1 holds the integrator's state under CDS) and at the rise of p1 as sgn (G's
decision, made after p2e fell). The controller reads both at lclk, in the gap after p2: thr from
this clock's phi1, sgn from the clock before (one clock late). cen = 0 holds the comparator in
reset (filter mode).

## Logic interface (rtl/bist_top.sv around rtl/bist_ctrl.sv, via d_cosim)

Inputs: clk, rst_n, sen, sdi, start, q (comparator), p1 p2 p1e p2e (clkgen). Outputs, each through
one kit inverter: the 37 switch nets of each biquad, cen, the mux enables en1..en3 with their
complements, the input selection t_sin (filter input), t_slb (loop-back BQ3.v2 → BQ1's input in
phases 2 and 3), t_spk (BQ1's input at vag in phase 1), each with its complement, and the pins sdo,
done, pass. Registers change on lclk; the switch decode and the mux enables are combinational in
the phases. Before the logic's first evaluation d_cosim's outputs are all 0: each output bridge's
polarity makes that the filter-mode phi2 state at the operating point (scripts/gen_logic_io.py).

Configuration, shifted in on sdi while sen is high, MSB first: [7:6] phase index, [5:4] BQ3 mode,
[3:2] BQ2 mode, [1:0] BQ1 mode. While idle the biquads are in filter mode with tin = lb = 0.
A start runs one test phase: reset (4 clocks, all modes R, pre on G) → trip (A ramps away from the
threshold with dpol inverted until thr reads 0 twice and 4 clocks more, then toward it until thr
reads 1; then holds, run = 0) → settle (the first rising sign change of G, then S whole G periods)
→ integrate (run = 1, aux = 0, dpol = debounced sign, one G period from a rising sign change to the
next) → ramp (aux = 1, counter +1 each clock until thr reads 1, saturating at 255). A sign change
counts after two equal decisions; every G period in settle and integrate must be 128 ± 13 clocks,
and each step has a clock bound; a violation stores the reserved count 0. When the phase ends done
rises and the count is loaded into the shift register, which shifts it out on sdo (MSB first) while
sen is high. The band compare and pass come with the full sequencer; until then pass stays low.

S = 0: the integration starts at the first rising sign change after the trip, about 0.75 ms after
the release of reset (G starts at its positive peak). The DUT (Q up to 1.93, envelope time
constant 2Q/ω0 = 0.61 ms) has then not settled fully, but it starts from the same reset state at
every run, so its transient is part of the count's signature; S = 0 keeps a phase run near 300
clocks, which the simulation budget needs (notes/sim-cost-per-clock.md). The model, when built,
chooses S as the shortest that keeps the counts' corner spread within ±5%.

Rule for the full sequencer (not built yet): one start runs all three phases in the order 1, 2, 3;
pass is high only if all three counts lie in their bands; sdo then returns the three counts, phase 1
first, each MSB first. A part whose fault shows in phase 1 alone (BQ2's damping capacitor 50% high:
BQ2 is generator and analyzer in phases 2 and 3, with its damping off) must read pass low; the
logic's bench holds that case.
