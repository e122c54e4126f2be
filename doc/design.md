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
vcm open first). cmpclk = NOR(p1, p2e): the comparator evaluates A's threshold from the fall of p1
to the rise of p2 (the gap) and G's sign from the fall of p2e to the rise of p1 (lead + gap), and
resets while p1 or p2e is high. A's threshold is taken at p1's fall, a lead after p1e's fall, at
which the decode opens CA's switch in analyzer mode: the order of the two follows from the clock
(Comparator path).

```
clk   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________/‾‾‾‾‾
p1    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾
p1e   __/‾‾‾‾‾‾‾‾‾‾‾‾\_________________________/‾‾
p2    ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
p2e   ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
cmpclk‾‾\_____________/‾‾\________________/‾‾‾‾\__
```

Inside clkgen, d1 is clk delayed by the lead and d2 is d1 delayed by the gap, each a kit rppd
resistor charging a 100 fF MIM cap into a Schmitt trigger; p1 = d1 & d2, p2 = !d1 & !d2,
p1e = clk & d2, p2e = !clk & !d2, each one gate. Lead and gap (benches/clkgen.sp, tight
tolerances): 4.0 and 6.6 ns at fast_hot, 6.0 and 9.7 ns at tt, 9.7 and 15.1 ns at slow_cold. Each
Schmitt output carries 40 fF and each of its stack nodes 10 fF: at a trip point the loop's gain is
unbounded, and the kit's PSP has no voltage limiting in Newton, so these caps keep the solver's
iterates bounded at the nanosecond steps taken on the RC ramps (notes/clkgen-schmitt-newton.md). The
gap protects the drivers' skew (every switch net leaves the logic at one instant and passes one kit
inverter) and is the threshold decision's window; the lead puts CA's switch before the mux channel
in the analyzer and, with the gap, is the sign decision's window.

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

Analyzer mode uses correlated double sampling while the analyzer runs (run = 1): r1 stays on s1,
OTA1 is in unity gain during φ2e (ug1) while a1 floats, and CA (with the bank) reconnects to v1 from
the rise of φ1 to the fall of φ1e (cn1). The sampled charge is taken against the OTA's own input
level, so its offset does not accumulate. A.v1 is valid in φ1; it is read at φ1's fall, a lead after
cn1 opened (Comparator path).

From φ1e's fall to φ2e's rise both cn1 and ug1 are open and OTA1 runs open loop. This is harmless:
s1's island (CA's and the bank's top plates, Cin's right plate through r1s, the OTA's gate) is
joined to nothing driven, so its charge, which is the integrator's state, is conserved; a1 floats
with CA; v1 is then only the OTA's output node, whose charge does not enter the state (ug1 resets
it at φ2e's rise). What lands on v1 in that window (the mux channel's charge at φ1's fall, the
input plate's switch at φ1's fall) therefore stays out of CA; what lands on s1 or a1 does not (the
analyzer's own charge, below). The comparator reads v1 as OTA1 left it at φ1e's fall
plus its open-loop drift over one lead, the same each clock, which the trip step cancels.

While the analyzer holds (run = 0 in analyzer mode: the trip done, settle), nothing switches on s1
or a1: cn1 stays on, ug1 off, the input plate at vag, so A is an idle integrator and keeps its
state; A's mux channel is not opened either (Comparator path). runl, the run bit registered at the
rise of p1, starts and stops CDS at a rise of p1: run changes at lclk, in the gap after p2, where
cn1 and ug1 are both open; with run itself cn1 would close in that gap on the way out, and on the
way in open there and close again at p1's rise (a glitch on a1). With runl the hold begins as an
ordinary φ1 (cn1 closes at p1's rise) and ends the same way.

The analyzer's own charge per clock (architecture, The analyzer's own charge per clock) comes from
charge left on s1 (ug1 leaving unity gain) and on a1 (cn1 opening), the two floating plates of the
state; the mux channel no longer adds to it (above). Both switches turn off with their far end on
v1, the OTA's output, which takes most of their channel charge, so a half-size dummy (which puts
all of its charge on its own node) takes back two to five times what the switch leaves there. So:
- ug1 has a dummy on s1 (xug1d, gate n_ug1b, a logic output of its own through one kit inverter)
  that is the kit's narrowest NMOS, and ug1 is sized to it (0.5u against 0.15u); the pair leaves a
  small charge that stays the same over the corners, since both devices work at vcm with the full
  gate swing.
- cn1 has no dummy. Its two devices leave charges of opposite sign on a1 (the NMOS's negative, the
  PMOS's positive, each growing with its width); they cancel at wp/wn of about 1.3 at slow_cold,
  1.4 at tt and 1.5 at fast_hot, so the residual over the corners grows with the width. Its
  width is the parameter pair wcn1n, wcn1p of both biquads: the analyzer loop's phase margin at
  slow_cold wants it wide (its on-resistance is in series with CA and the bank), the charge wants
  it narrow. The default and its reason
  are in the netlists; the table of δ against the width is in notes/analyzer-charge-per-clock.md.
The bench `analyzer` prints δ, r, δ/r against its budget, A's drift while it holds, and the order
of cn1 and the channel for each biquad as analyzer.

## Control nets (the logic's switch decode, rtl/sw_decode.sv, one instance per biquad)

The decode is combinational in the phases p1 p2 p1e p2e (from clkgen, through the logic's input
pins) and the biquad's mode (a register of the controller, changing on lclk). Every net below, and
the complement of every `t_` net, is a logic output of its own and enters the analog through one
kit inverter (sg13g2_inv_1, spice/swdrv.spice), so all switches of one phase edge move at one
instant. The logic's boundary (wrapper, node lists, inverters) is generated from one table by
scripts/gen_logic_io.py; the outputs leave d_cosim in vectors of at most 32 bits.

Modes: F = 00 filter, O = 01 oscillator, A = 10 analyzer, R = 11 reset. Re is R as the register
holds it (changes at lclk, in the gap after p2); Rl is R registered at the rise of p1. RR = Re & Rl,
NR = !Re & !Rl; runl is run registered at the rise of p1 (Biquad). A mode change thus opens the reset switches in the gap after p2 and reconnects the
capacitors at the next rise of p1, never both on. `t_` nets drive transmission gates (name and
nameb); `n_` nets drive NMOS-only switches on nodes near vcm.

| net | on when | switch |
|---|---|---|
| n_ug1 | RR, or A & runl & p2e | OTA1 unity gain, v1–s1; its complement n_ug1b drives the dummy on s1 |
| t_cn1 | NR & (F or O), or NR & A & (p1e or !runl) | a1–v1 (and, gates swapped, the dummy on a1) |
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

**Channels and their order.** mux3 is three transmission gates onto cmp_in; their enables come from
the logic (rtl/mux_decode.sv): v1 of the analyzer A from p1 rise to p2 rise, and only while A runs
(run = 1; the controller reads A's threshold decision only then, rtl/bist_ctrl.sv), v1 of the
generator G from p2 rise to p1 rise; idle (phase index 00) none. Phase p: G = BQp, A = the biquad
two after it in the ring (phase 1: G = BQ1, A = BQ3; phase 2: G = BQ2, A = BQ1; phase 3: G = BQ3,
A = BQ2). Each channel is also gated by cmpclk inside mux3: g = en & !cmpclk from one kit NOR2 (en's
complement, cmpclk) and gb = !g from one kit NAND2 (en, !cmpclk), so it opens as cmpclk rises: A's at
p1's fall, G's at p2e's fall. CA's switch (cn1) opens at p1e's fall, a lead earlier: the decode's
path to cn1 (input bridge, d_cosim, output bridge, one kit inverter) is 1.2-1.7 ns against clkgen's
NOR and mux3's gate for the channel, and the lead is 4.0 ns at fast_hot, so the channel always lets
go of A.v1 after CA has left it; its charge then lands on v1 alone, which ug1 resets at p2e's rise,
not in CA and the bank (Biquad). The flow bounds t_cn1's delay below the lead. The bench `analyzer`
prints the time between the two gates' crossings. When a channel's enable changes at a phase rise,
the logic's new enables arrive a few ns after cmpclk has fallen (the late phases reach the logic
3 ns after the early ones), so the old channel conducts again for those few ns: A's channel while
OTA1 is in unity gain (the charge goes to its output, not into CA), G's at the start of G's φ1
(onto G's output node).

**Hold and kickback.** The StrongARM's clock is cmpclk four inverters later, so both its inputs are
held when its tail opens: inp on cmp_in (100 fF of cap_cmim, 10 fF of wire and the channels'
junctions), inn on innl behind a copy of a mux channel (xtinn, gated by the first two of those
inverters) with a matched 100 fF. When the tail opens, ts rises 0.3-0.5 V and the input pair's gates
follow it through Cgs until their channel charge (10-40 fC) has come in; the kick then moves the two
held nodes nearly alike and none of it reaches the biquads' v1 nodes or vag. Before the hold the far
ends took it, and CDS froze a tenth of each kick into A's state: A drifted 6 mV a clock whatever its
input (notes/analyzer-comparator-kickback.md). Each change of mux channel moves cmp_in's charge
(about 130 fF times the two v1 nodes' difference, up to 50 fC at 0.4 V) into the v1 switched in, at
the start of its phase, into the output node of an OTA in closed loop.

**Switch sizes.** A channel only has to settle cmp_in within a phase (130 fF: 33 ns through the
default tgate's 250 kOhm at vag and slow_cold); its size is set by the offset. A's channel now opens
onto the analyzer's output while OTA1 is open loop (CA has left v1), a high impedance, while the
inn copy opens onto vag, which its decoupling holds: the channel's charge then splits mostly onto
cmp_in and the copy's mostly onto vag, and the difference, which follows the OTA's output impedance,
is an offset. So both are the default (smallest) tgate. The 4x, twice-as-long switch of the
earlier hold moved A.v1 by 45 mV at its opening and put 4 of 6 samples' offsets beyond ±7 mV
(notes/comparator-open-loop-source.md); the offset with the default switches is comp_offset's.

**StrongARM and latch.** q = 1 when inp > inn. The StrongARM evaluates while cmpclk and cen are both
high (ckb = NAND low) and is reset otherwise: tail off, outp and outn at vss (dp and dn follow them
down through the latch PMOS); no static current. With cen = 0 ckb stays high, no inner node moves and
q holds (filter mode). PMOS input: inp and inn sit at vag = VDD/2; the kit's PMOS has the smaller
mismatch (delvto 2.2 mV um against the NMOS's 3.9), so 10 um2 per device gives 1.0 mV sigma for the
pair where an NMOS pair needs about 30 um2, and in moderate inversion at VDD/2 its channel charge
(the kick) is some 3-5x smaller than an NMOS pair's of the same offset; an NMOS pair would be faster
at slow_cold. Evaluation: the tail lifts ts to vdd; the input pair charges dp and dn; once one of
them passes |Vtp| above its output, its latch PMOS charges outp or outn, and the NMOS cross pair
regenerates; the side with the larger current (the lower input) wins: outn rises when inp > inn.
The SR latch (two cross-coupled inverters with long PMOS, overpowered by the set devices) holds the
decision while the StrongARM resets. Estimated wire loads sit on every inner node that floats while
it resets or decides (ts, dp, dn, outp, outn, ckb, the NAND's stack node, the clock delay's nodes,
q and qb), equal on the two sides of each pair: PSP has no voltage limiting, and a regenerative node
with no capacitance lets Newton's iterates run away inside a long step; with 2 fF there a run at
fast_hot stopped (notes/comparator-inner-loads.md), so each has 5 fF.

**Decisions and capture.** A's decision is made in the gap after p1 (p1's fall to p2's rise: 6.7 ns
at fast_hot, 14 ns at slow_cold) on A.v1 as sampled at p1's fall, and must resolve within it at
slow_cold; G's is made from p2e's fall to p1's rise (lead + gap). The logic captures q at the rise of
p2 as thr and at the rise of p1 as sgn; the controller reads both at lclk, in the gap after p2: thr
from this clock's φ1, sgn from the clock before (one clock late). cen = 0 holds the comparator in
reset (filter mode). comp_offset measures the offset, the decision time against the gap, and the
kick on A.v1 and vag, with the comparator fed by a real analyzer (BQ3 in CDS with its switches, bias,
clkgen and the logic's decode) rather than a source through a resistor, which absorbed a kick within
20 ns where the real A.v1 freezes it within 6 ns.

## Logic interface (rtl/bist_top.sv around rtl/bist_ctrl.sv, via d_cosim)

Inputs: clk, rst_n, sen, sdi, start, q (comparator), p1 p2 p1e p2e (clkgen). Outputs, each through
one kit inverter: the 38 switch nets of each biquad (n_ug1b included), cen, the mux enables
en1..en3 with their complements, the input selection t_sin (filter input), t_slb (loop-back BQ3.v2 → BQ1's input in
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
