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

clk reaches clkgen through a kit buffer. p1 falls a lead after clk falls and p2 a lead after clk
rises; the other phase rises a gap later. With d1b, d2b and clkb the complements, the gates are
NORs: p1 = NOR(d1b, d2b), p2 = NOR(d1, d2), p1e = NOR(clkb, d2b), p2e = NOR(clk, d2) and
cmpclk = NOR(p1, p2e). p1 and p1e (p2 and p2e) rise through the same input (d2b, d2) of equal
gates, so together. Each delay is one slow node into one regenerative stage: a fast inverter edge
drives the resistor, and a six-transistor Schmitt trigger turns the RC ramp into one fast edge. The
gap delay is driven by the lead delay's output (a chain: d2 is clk delayed by lead + gap), so the
gap is a delay of its own and does not depend on the lead. rppd (±10 %, +170 ppm/K) and MIM
(±10 %) move little; the Schmitt triggers' thresholds move with the process (the rising one at
0.56 VDD at fast_hot and 0.68 VDD at slow_cold; scratch runs of the clock generator, 2026-12-23,
notes/clkgen-schmitt-early-trip.md), so slow_cold's delays are about twice fast_hot's, in the
direction that the slower comparator and drivers need. The only state is in the two Schmitt
triggers, whose inputs sit at a rail in DC: the operating point is unique. The delays are sized
from what they protect: at fast_hot the lead is at least 3 ns (the logic's outputs of one phase
edge each pass one kit inverter, and the flow bounds their skew to a third of the lead) and the
gap at least 5 ns with mismatch; at slow_cold the gap is the threshold decision's window. The
block has 38 MOS, 2 rppd, 8 cap_cmim (2 timing, 6 on the Schmitt triggers' nodes) and 16
cparasitic wire loads; its gates are minimum length, and each output gate drives one kit inverter
(or NAND input) and about 10 fF of wiring.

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

biquad_lq is one such biquad with every mode switch; BQ1 and BQ2 are this circuit with their own
capacitor values, passed as parameters (scripts/capdesign.py). biquad_hq (BQ3, Q = 1.93) has the
same topology and switches, with BQ3's capacitors as parameter defaults (the oscillator benches may
override Cn and Cx); it is a netlist of its own devices because it is the block that is drawn,
extracted and compared by LVS. The capacitors are cap_cmim with the top plate (PLUS) on the
summing-node side and the bottom plate on the driven side; their sizes solve
C = 1.5 fF/um² · w · l + 0.04 fF/um · 2 (w + l), the kit model's area and edge terms. Switches on
nodes that swing about vag are transmission gates (tgate); those on nodes at vcm are single NMOS.

Branches of integrator 1. Their right plates share node r1, switched to vcm (r1v) or to s1 (r1s):
- Cin, split in two: its ramp share kr·Cin (xcin, left plate l_in: from `in`, the previous biquad's v2;
  `aux`, the next biquad's v1, the ramp; or vag) and the rest (1 − kr)·Cin (xcini, left plate l_ini:
  from `in` through xlini with xlin, from vag through xlvgi with xlvg, and from vag through xlaxi
  while xcin samples `aux`). Both plates move at the same instants, so in filter mode and in the
  analyzer's integrate they are one Cin (non-inverting, delayed: `in` in φ2, vag in φ1); in the ramp
  only kr·Cin samples `aux` and the rest stays at vag. kr is each analyzer's ramp share (0.90 BQ1,
  0.59 BQ2, 0.43 BQ3; scripts/capdesign.py RAMP_SHARE, chosen by scripts/bistcount.py so that each
  typical count sits near 96). A plate must not move in the gaps: in analyzer mode r1 stays on s1,
  whose island floats there with OTA1 open loop (notes/split-cap-plate-in-gap.md).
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

Configuration, shifted in on sdi while sen is high, MSB first: [7:6] phase index (01, 10, 11),
[5:4] BQ3 mode, [3:2] BQ2 mode, [1:0] BQ1 mode. While idle the biquads are in filter mode with tin = lb = 0.
A start runs one test phase: reset (4 clocks, all modes R, pre on G) → trip (A ramps away from the
threshold with dpol inverted until thr reads 0 twice and 4 clocks more, then toward it until thr
reads 1; then holds, run = 0) → settle (the first rising sign change of G, then S whole G periods)
→ integrate (run = 1, aux = 0, dpol = debounced sign, one G period from a rising sign change to the
next) → ramp (aux = 1, counter +1 each clock until thr reads 1, saturating at 255). A sign change
counts after two equal decisions; every G period in settle and integrate must be 128 ± 13 clocks,
and each step has a clock bound; a violation stores the reserved count 0. When the phase ends done
rises and the count is loaded into the shift register, which shifts it out on sdo (MSB first) while
sen is high; sdo shows the MSB before the first shift. pass shows whether the count lies in its band
(below); the full sequencer's pass over three phases comes with the sequencer.

The controller (rtl/bist_ctrl.sv) has one clock domain, the rising edge of lclk; rst_n resets every
register asynchronously. Every output is a register, so it changes inside the gap before p1. A
rising edge on start begins a phase. Besides the modes, reset sets tin = 1, lb = 1 in phases 2 and
3, sel = the phase index and cen = 1; trip runs the configured modes with run = 1 and aux = 1; the
ramp keeps run = 1 with dpol = the debounced sign. When the phase ends all modes return to 00 with
tin = lb = run = cen = 0, and done stays 1 until the next start.

The settle length S (whole G periods after the first rising sign change, before integrate) and the
typical count of each phase are in rtl/bist_bands.svh, which scripts/bistcount.py writes (Typical
counts, below): S = 0 in phases 1 and 3, S = 1 in phase 2. At the end of the ramp pass is set where
the count lies in its band [0.9, 1.1] × typical (10·count ≥ 9·typical and 10·count ≤ 11·typical, and
not the saturated 255); a violation or a new start clears it. One start runs one phase. No bench
reads pass yet (the logic's self-checking bench comes with the sequencer).

Rule for the full sequencer (not built yet): one start runs all three phases in the order 1, 2, 3;
pass is high only if all three counts lie in their bands; sdo then returns the three counts, phase 1
first, each MSB first. A part whose fault shows in phase 1 alone (BQ2's damping capacitor 50% high:
BQ2 is generator and analyzer in phases 2 and 3, with its damping off) must read pass low; the
logic's bench holds that case.

## Typical counts (scripts/bistcount.py)

The count of a test phase is not the steady-sine formula's (architecture, A test phase): that leaves
out the trip's residual, the debounce and the one-clock-late sign, the generator's own period and
amplitude, the analyzer's own step δ, the OTAs' finite gain and T's start-up. scripts/bistcount.py
runs the charge equations clock by clock over the whole sequence instead:
- G in oscillator mode from its release, (v1, v2) from (peak, 0), its loop set to the period that the
  osc bench measures and its amplitude to the osc bench's peak (the limiter is not modelled further);
- T in filter mode from rest, fed with G.v2, each integrator with its OTA's finite DC gain A0 (the
  summing node's caps over the integrating cap, over A0);
- A: per clock, for each input plate (kr·Cin and the rest), the change of its level from φ2 of the
  last clock to φ1 of this one, over CA and the bank (so the clock at which dpol changes moves A by
  the difference only), plus δ while it runs and its held drift while it holds, with A0's leak;
- the comparator: thr = A above its trip level after φ1, the sign of G.v1 after φ2;
- the controller: rtl/bist_ctrl.sv's steps, read at the end of each clock with this clock's thr and
  the last clock's sign, a sign change after two equal readings, outputs acting a clock later.
Its inputs are bench figures at each corner: osc1..3 peak and frequency, the analyzer bench's δ and
held drift for each biquad, benches/ota_ac.sp's DC gain; the script names their runs. It prints
each phase's count at each corner, the start-up's share of the integrated response (T from rest
against T driven by the same G for 40 periods), δ's share of the count (against a run without δ),
and the count's slope (% of count per % of response, from ±5 %), and chooses:
- S per phase: the shortest whose start-up share is under 2 % and whose counts over the corners stay
  within ±5 %; where no S keeps the spread (today, since δ differs by corner: signoff/pending), the
  shortest with the start-up under 2 %: S = 0, 1, 0 (start-up +1.4 %, −1.9 %, −0.8 %);
- each analyzer's ramp share kr, in steps of 0.01 with both parts of Cin at least 2.3 fF, whose count
  at tt lies nearest 96: 0.43 (BQ3, phase 1), 0.90 (BQ1, phase 2), 0.59 (BQ2, phase 3).
`--write` writes the typical counts at tt and S into rtl/bist_bands.svh; `--check` (a unit test)
fails where that file or RAMP_SHARE differ from what the equations give. The phase benches print the
computed count at their corner beside the measured one. The counts at tt are never copied from a
transistor run; the tt runs check them.

With the figures of the CI run of commit b6ffaa2 (`python3 scripts/bistcount.py`):

| phase | kr | S | count tt / slow_cold / fast_hot | start-up | δ's share at tt | slope |
|---|---|---|---|---|---|---|
| 1 (A = BQ3) | 0.43 | 0 | 96 / 84 / 143 | +1.4 % | +8.5 % | 0.64 |
| 2 (A = BQ1) | 0.90 | 1 | 102 / 95 / 137 | −1.9 % | +5.9 % | 0.73 |
| 3 (A = BQ2) | 0.59 | 0 | 97 / 86 / 135 | −0.8 % | +7.6 % | 0.63 |

Without δ and the held drift the counts are 88.3 / 95.6 / 89.4 at tt and move by at most 1.1 % over the
corners: the spread is δ's, which is over its budget (signoff/pending; notes/analyzer-charge-per-clock.md).
Before the split (kr = 1, S = 0) the script gave 36 / 87 / 49 at tt, where the transistor runs of the
same CI read 35 / 86 / 51. On the netlists of commit ed537fc, with the split and S, the phase runs at
tt read 91 / 100 / 97 against the computed 96 / 102 / 97 (signoff sim phase1..3 at tt, 2026-12-24
05:45-06:30 UTC; the same in the CI run of ed537fc), at slow_cold 77 / 92 / 84 against the computed
84 / 95 / 86, at fast_hot 112 / (stopped) / 109 against 143 / 137 / 135. On the netlists as
committed every test phase fails its ±10 % band at tt, so a fault-free part has pass low: 61 / 85 /
74 at tt, 74 / 86 / 75 at slow_cold and 84 / 92 / 87 at fast_hot (the CI run of 2595dee,
2026-12-25 06:00-07:45 UTC). At ed537fc
the script overstated δ's effect at fast_hot, where the analyzer bench's δ was three to four times
tt's; why was not found.

## Blocks

### OTA (ota)

A weak-inversion folded cascode with a PMOS input pair and a single-ended output. Its inputs sit
near vcm (0.35 V) and its output at vag; it is linear over vag ± 250 mV at 1.08 V. Its currents come
from the bias block's units (References and biases, below): nominally 0.5 uA in the tail and 0.4 uA
in each NMOS sink (0.48 and 0.37 uA at tt, operating point, 2026-12-22), about 0.13 uA in each output
branch. The kit's NMOS has an Early voltage of only about 1.5-2 V in weak inversion at any length
(the PMOS's is ten times better), so the NMOS side sets the gain: the branch current is kept small
against the input current (gm_in / I_sink as large as the budget allows) and the NMOS cascode is
3 um long. vbp biases the tail, vbn the sinks, vcp and vcn the cascodes, which leave the sinks
0.15-0.18 V of Vds and the PMOS mirror about 0.18 V of Vsd. Supply 0.73 uA at tt, 0.68-0.79 uA over
the corners (bench ota_ac, signoff sim at each corner, 2026-12-22); input offset 1.7 mV sigma at tt
over 30 samples of the kit's mismatch models (one op run, 2026-12-22).

Compensation: the dominant pole is at the output, and 0.15 pF of cap_cmim from the output to vss
sets it. The capacitor sits in the biquad netlists, not in the OTA cell: OTA2's (xcc2) is fixed;
OTA1's (xcc1) reaches vss through switches that are open in analyzer mode except while ug1 is on
(xcs1 on t_bkb, xcs1u on n_ug1), because on v1 it slowed OTA1's loop as cn1 opened and left more of
cn1's charge in A's state (notes/analyzer-output-cap.md). In analyzer φ1 OTA1's loop (ana1) needs
no output cap; in φ2e (cds1, unity gain) it does. Without it an OTA holding its state (feedback factor near 1, only wire and junctions on its
output) crossed over near 9 MHz, where the folding node's pole (the NMOS cascode's 12u x 3u gate and
the sink's drain) had taken most of the margin: 26-44 deg. With it every loop of the IP has at least
60.3 deg (stability bench at three corners, the working-tree run of 2026-12-24). The capacitor
lengthens the OTA's slew, and in slew the tail's 0.5 uA exceeds each 0.4 uA sink, so one folding
branch's cascode cuts off; that end of the slew is where ngspice's iterates ran away at long steps
(notes/ota-compensation.md). Every internal node carries a 3 fF wire load (cparasitic).

### References and biases (bias)

The bias block takes 200 nA into iref and has no self-biased loop: every current follows from iref's
own diode, which the bench current drives, in one direction. iref's diode sinks the vcp diode's
current; a copy of the vcp diode feeds the vcn diode; iref's mirror, cascoded by vcn, feeds the vbp
diode; vbp's mirror, cascoded by vcp, feeds the vbn diode. No branch takes its current from a line
that its own current makes, so there is no state without current, and the block starts by itself
from any supply ramp. Its current units are an NMOS of
w = 1.5 um, l = 12 um and a PMOS of w = 1 um, l = 4 um, each 0.1 uA a finger. Ratios are made with
fingers of one width, never with w alone: the kit's narrow-width effect makes a w = 6 um device
carry 2.5 times a w = 3 um one. Supply, iref included: 2.15 uA at tt, 1.99 at slow_cold, 2.38 at
fast_hot (bench bias_ref, signoff sim of benches/crossings.toml at each corner, 2026-12-25), of which iref 0.2, the mirror
branches about 0.5, the string 0.18, the limiter replicas and their follower 0.05 and the two
buffers about 1.3.

Start-up (bench bias_start): the references and the four OTA bias lines are within 1 % of their
operating points 57.0 us after a 1 us supply ramp at tt, 83.9 us at slow_cold and 34.6 us at
fast_hot (signoff sim, 2026-12-25); after the 1 ms ramp within 4.8, 13.3 and 0 us of its end. The
lines come up in the chain's order (vcp, vcn, vbp, vbn) within 45 us; the rest is the limiter
replica's loop, whose 0.25 pF dominant-pole cap I0 slews to its point, and the string settling once
the replica returns into vneg the I0 that it draws from vpre (until then vag_t sits 13 mV low at tt
and 18 mV at slow_cold: scratch runs of the bench's deck, 2026-12-25).

Every level comes from one string of 24 rhigh units (r = 250 kOhm): vdd -9r- vpre -3r- vag_t -3r-
vneg -2r- vcm_t -7r- vss. The limiter replica draws I0 from vpre and returns it into vneg,
symmetrically about vag_t, so vag_t stays at vdd/2 and Vlim = vpre − vag = 3r (I_string − I0) =
0.125 vdd − 9.4 mV; vcm_t = 7/24 vdd (0.35 V at 1.2 V). A ratio of one resistor type sets every
level: rhigh moves −25/+25 % over its corners and −2300 ppm/K, which would move a
resistor-times-current Vlim from 100 to 200 mV; the ratio does not move.

### Amplitude limiter (limiter)

The oscillator's amplitude limiter (architecture, Oscillator): a PMOS clamp (top) and an NMOS clamp
(bottom) from the biquad's v1 to node x, which Cx couples into the first integrator's summing node.
Each clamp is one finger of its replica in the bias block (160 fingers carrying I0 = 12.5 nA, source
at vpre or at vag − Vlim), so it carries I0/160 ≈ 78 pA where v1 stands Vlim from vag. Its gate and
bulk are fixed and v1 moves its source, so in weak inversion the current grows e-fold every Ut
(26 mV at 27 C), not every n·Ut (26.3-26.6 mV at tt: bench limiter_iv, 2026-12-23 04:34 UTC), and
the amplitude sits a few mV from Vlim (scripts/oscdesign.py). Cx carries no DC, so x settles where
the two clamps pass equal charge; the reverse conduction of the stronger one (x toward its side)
balances a mismatch of the two within a few tens of mV of x.

### Transmission gate (tgate)

The switch of every SC branch, the mux and the references: an NMOS and a PMOS between a and b,
conducting while en is high (enb low). It is sized per use through its parameters; the default is
the small switch of the 25-50 fF branch caps. The channel lengths are the parameters lnm and lpm,
since ngspice reads a parameter named ln as its logarithm function. The bodies go to the rails (no
well of its own), so body effect is part of the on-resistance, which the bench tgate_ron reads at
vag and vcm; slow_cold, where body effect narrows the overlap of the two devices, is the worst.

### Top level (fumefilter)

The parent level, included by the whole-IP benches: a sixth-order SC Butterworth low-pass, 1.00 kHz
from 128 kHz, whose biquads are reused in test mode (one generates, the next is under test, the third
analyzes). Besides the blocks it holds the loop-back switch (BQ3.v2 to BQ1's input in phases 2 and
3), the input disconnect, and estimated wire loads (kit cparasitic) on the nets that run between
blocks. Pins: in is the filter input, out the filter output (BQ3.v2), vag the signal ground to which
the application references its signal; iref takes 200 nA from outside.

## Benches

### Whole-IP fixture

Every whole-IP bench places the IP in one fixture (architecture, Bench sources). The deck sets the
first clock rise (tclk0) and drives the input, rst_n, sen, sdi and start from sources of its own.
The fixture supplies vdd, puts 200 nA into the iref pin, and drives clk and the logic's inputs
through kit buffers and the input through a 10 kOhm kit resistor, whose source the deck references
to the IP's vag pin. out is loaded by the next stage's sampler (a kit-transistor transmission gate
and 1 pF of cap_cmim, closed while clk is low). The iref and in pins have 1 pF of pin and pad
capacitance each.

### gain

The whole IP in filter mode (architecture, gain). The integrator states start where the ideal charge
equations (scripts/scmodel.py) put them in periodic steady state, relative to the vag and vcm that a
short first run measures at the corner; the bench then runs two 1 kHz periods (256 clocks) with
150 mV peak at the input, and a +150 mV and a −150 mV DC run of 8 clocks each from their DC states.
The output (BQ3.v2, held in φ1) is sampled in the middle of each φ1. It prints gain_1k_db (the 1 kHz
tone of the 256 samples against half the DC pair's difference), swing_mv (the largest distance of
any OTA output from VDD/2 in the three runs), dc_gain (the DC pair's output over input), vag_mv, and
cpu_s_per_clock of the 1 kHz run.

### phase1..3

`benches/phase.py N` runs test phase N (architecture, phaseN): the whole IP with its logic through
d_cosim. The tester's side is plain sources through kit buffers: reset released, the 8-bit
configuration shifted in on sdi while sen is high, a start pulse, and sen high again from the start
on, so that the count, loaded into the shift register when done rises, leaves on sdo in the eight
clocks from there (MSB first). The run stops ten clocks after done rises (ngspice's stop when), or at
the bound LAST (640 clocks, past the end of any phase that the controller's own bounds allow),
which fails. A source on a node of its own puts ten breakpoints 3 ns apart after each clock edge,
so that the comparator's regeneration is taken in short steps (notes/test-mode-edge-breakpoints.md).
It prints:
- count; count_computed, the count that scripts/bistcount.py computes at the bench's corner with the
  phase's settle length, and count_diff (measured minus computed); count_dev_pct against the typical
  count stored with the band (rtl/bist_bands.svh); settle_periods;
- done_clock (from the first clock rise), integrate_clock (from the start: A's input switch's first
  toggle) beside integrate_clock_computed;
- trip_level_mv (A.v1 − vag at mid-φ1 of the first clock that A holds after the trip) and
  a_start_mv (A at the last held clock before integrate, against that level: its drift while it holds)
  beside a_start_computed_mv;
- delta_share_pct and startup_pct, the script's δ's share of the count and T's start-up share at the
  bench's corner;
- the peaks at mid-φ1 of each clock from the release of reset to done, clear of the edges' spikes, that
  show the analyzer and the device under test linear: a_peak_mv (A.v1), t_v1_peak_mv and t_v2_peak_mv
  (T), g_peak_mv (G.v1);
- the state at the release of reset (g_release_mv: G.v1 − vag, against vpre_mv = vpre − vag;
  a_release_mv: A.v1 − vag), and cpu_s_per_clock.
Two environment variables serve the cost and convergence study only (notes/sim-cost-per-clock.md)
and are set by no signoff bench: FUMEFILTER_SEGMENT=N runs N clocks from the clock that sees start
(reset, then the trip) and prints that segment's figures instead; FUMEFILTER_BKPTS=K[:S] puts K
forced breakpoints S ns apart after each clock edge instead of the bench's ten (S defaults to 3).

### idd

benches/idd.sp: the whole IP in filter mode with its input at vag, the supply current averaged over
whole clock periods of a transient, the reference current included (architecture, idd).
benches/cost_post.py prints cpu_s_per_clock from the analysis time that ngspice's `rusage all` wrote
in run.log, over the deck's 38.1 clocks.

### noise

An estimate of the rms noise at out (BQ3.v2) in filter mode, 0 to fs/2 = 64 kHz, with the input at
rest. ngspice has no periodic noise analysis and its devices are silent in a transient, so the
switched-capacitor noise is assembled from two parts per integrator (two a biquad):

- (a) Sampling-phase kT/C, by formula. Each capacitor that a switch opens on in the phase before the
  charge transfer leaves charge noise of variance kT·C, so per clock and integrator qa² = kT·ΣC, over
  Cin + C12 + CQ + Cn for integrator 1 (they sample with r1 at vcm in φ2) and C21 for integrator 2
  (it samples v1 in φ1).
- (b) Transfer-phase noise, from .noise. The whole cascade is frozen in the integrator's transfer
  phase (φ1 for integrator 1, φ2 for integrator 2; filter mode), every device noisy (OTAs, switches,
  reference buffers, bias, rhigh string). vs², the summing node's (s1 or s2) noise integrated from
  1 Hz to 1 GHz, is the variance that the branch switch samples when it opens (its bandwidth is some
  100 MHz); it leaves on the branch capacitors the charge qb² = vs² · Ct², with Ct = Cin + C12 + CQ +
  Cn (their right plates on s1 in φ1) or C21 (on s2 in φ2).

Each integrator's charge noise per clock, qa² + qb², is a white sequence, spread evenly over 0 to
fs/2 (all wideband noise folds into that band) and shaped to out by the designed transfer functions
(Biquad): a charge q into s1 acts as an input u = q/Cin; a charge q into s2 moves v2 by
(1 + d − 1/z) q / (CB · Den), Den = (1 + d − 1/z)(1 − 1/z) + a b / z; then through the following
biquads. vn_out² = Σ over the integrators of (qa² + qb²) · the mean over 0..fs/2 of |H|². Flicker
noise is folded as if it were white: an estimate, not a periodic noise analysis.

In the frozen states the control nets are plain ports of the biquads, driven from DC levels at vdd
or 0 (legal for a frozen-state .noise estimate; the IP drives them through kit inverters). An SC
integrator has no DC path, so for the operating point a 10 GOhm SPICE resistor with noisy=0, in
series with a DC source of vag − vcm (5/24 vdd), stands across each CA (s1 to a1) and CB (s2 to a2),
in this bench only (notes/noise-operating-point.md): it holds each OTA output at vag and its summing
node at vcm, adds no noise, and its corner (1/(2π R CA), 40-80 Hz) lies below the band but for the
flicker region. The open switches' leakage (ug1 from v1 to s1) still pulls the outputs from vag, by
20 mV at tt and slow_cold and 80 mV at fast_hot (bench noise, 2026-12-23), inside the OTA's linear
range; the bench prints that operating point as vop_*. BQ3's inner nodes are xbq3.s1 and so on,
ngspice's names for biquad_hq's inner instances. The input is tied to vag, a quiet source, so that
the filter's own noise is estimated; out carries the next stage's sampler (a kit tgate and 1 pF of
cap_cmim, on in φ2; 10 GOhm with noisy=0 to vag holds it in φ1). No KLU: it breaks .noise.

kT and the cap corner are measured, not assumed: an rhigh resistor into an ideal 1 pF gives
kT = vn² · 1 pF, and into a 1.002 pF cap_cmim (w = l = 25.8 um) that cap at the corner
(C = kT / vn²); all capacitances of the formula scale by C / 1.002 pF. That run is also the check
that the kit's resistors make noise: outside 3.0-6.0 zJ (kT is 3.77 zJ at 0 C and 4.74 zJ at 70 C)
the bench prints 1e6 for every figure and says why. Figures: vn_out_uv and its parts vn_ktc_uv (a)
and vn_tr_uv (b); vs_uv_bi, the summing-node noise of biquad b's integrator i; vn_bbii_uv, each
integrator's share at out; and dcgain, kt_zj and cu_ff (the unit cap at the corner).

### stability

Each OTA loop is broken inside the biquad's own netlist: the bench reads spice/biquad_lq.spice and
spice/biquad_hq.spice and writes into its run folder a copy of each in which exactly one OTA's
inverting input is moved from its summing node to a break node brk (the copy fails if that
connection is not found exactly once); brk and both summing nodes become ports of the copy. Every
other device is the product's own: capacitors, switches, limiter. The control nets sit at the levels
that the switch decode (rtl/sw_decode.sv, read and evaluated by the bench) gives in the middle of
the loop's phase, each from a kit inverter; BQ1's and BQ2's capacitor values are read from
spice/fumefilter.spice.

The loop gain comes from Tian's two-injection method, exact for a bilateral break: a voltage source
vi between y (the summing node, the network's side) and x (brk, the OTA's gate), v(x) = v(y) + vi,
and a current source ii into x. Run 1 drives vi (AC 1): Tv = −v(y)/v(x). Run 2 drives ii (AC 1):
Ti = i(vi)/(1 − i(vi)). T = (Tv·Ti − 1)/(Tv + Ti + 2); the margin is 180° + arg T (the phase
followed from the sweep's start) where |T| falls through 1, the least over every unity crossing.

The DC point of an SC integrator needs a DC path: a bench level shifter (v1 − vag + vcm) feeds each
summing node whose OTA has only capacitors around it through 1 GOhm (a pole near 1 kHz, three
decades under the crossovers). Each loop has its own bias block (200 nA into iref), so no two
injections meet. The loads are the IP's: v1 carries 10 fF of wire, its mux3 channel onto cmp_in with
the comparator and its 10 fF of wire (the channel conducting where the logic enables it: A's in φ1,
G's in φ2), and the aux branch of the biquad before it in the ring (a tgate to Cin = 25 fF, parked
at vag: it samples only while that analyzer ramps); v2 carries 10 fF of wire and the next biquad's
input branch (a tgate to Cin, on in φ2 in filter and oscillator modes as when the next biquad
samples it, else parked). The biquad's in and aux are at vag (their sources are closed-loop OTA
outputs). The reference buffers (bias_vagbuf, bias_vcmbuf) are broken at their feedback input, with
their 16 pF decoupling and 10 fF of wire, and their input through the string tap's own resistance
and 2 pF filter.

It prints pm_LOOP_deg and fc_LOOP_hz for each loop, LOOP being bqN_ with the mode and OTA (fil1,
fil2, osc1, osc2 and ana1 integrating; cds1, OTA1 in the analyzer's φ2, and ana2, rst1 and rst2 in
unity gain; hfil1, hfil2, hosc1 and hosc2 holding their state) or vag and vcm, and pm_min_deg over
them all: a holding OTA closes a loop too, and its margin is judged with the rest. Any missing
figure fails the bench. Two environment variables serve studies only and are set by no signoff
bench: FUMEFILTER_CN1_SCALE widens CA's switch cn1 by that factor over the default tgate in the
copies, and FUMEFILTER_LOOPS restricts the loops to those named (comma-separated).

### analyzer

`benches/analyzer.py [BQ ...]` (default 1 2 3) runs each biquad as the analyzer, one run a biquad,
with its real neighbours: bias, clkgen, the logic's switch decode and mux enables (rtl/ana_wrap.v
through benches/ana_logic.inc: d_cosim, bridges, one kit inverter a net), the biquad, mux3 with its
channels toggling as in use (A's channel while A runs; G's channel on vpre, vag + 150 mV, the
generator near its peak), and the comparator against vag. The analyzer's input and auxiliary input
sit at vag. Reset (mode 11) for four clocks, then analyzer mode with run = 1 for RUN clocks (a ramp
with no input), then run = 0 for HOLD clocks. For each biquad k as analyzer it prints:

- bqk_delta_mv_per_clock: A.v1's change a clock at mid-φ1, fitted over the run clocks after SKIP;
- bqk_ramp_mv_per_clock: r = Cin / (CA + Cbk) · (2/π) · 140 mV (the generators' tt peak);
- bqk_delta_over_ramp_pct, and bqk_budget_pct = 5 N / (128 + N), N the typical count of the phase
  that the biquad analyzes (rtl/bist_bands.svh);
- bqk_hold_mv_per_clock: A.v1's change a clock at mid-φ1 while it holds (run = 0), fitted over the
  hold clocks after HSKIP (A steps by under 1 mV as CDS stops, and settles within a few clocks:
  bench analyzer, 2026-12-23);
- bqk_t_cn1_to_channel_ns: the least, over the run clocks, of the time from CA's switch gate (t_cn1)
  to A's mux channel gate (its NMOS gate) falling through vdd/2; positive when CA's switch opens
  first;
- bqk_cpu_s_per_clock.

### comp_offset

Phase 1's comparator path (G = BQ1 on channel 1, A = BQ3 on channel 3), one mismatch sample a run
(signoff draws it with --samples), fed by a real analyzer (Comparator path). A is biquad_hq in
analyzer mode with its bias, clkgen, and the logic's switch decode and mux enables
(benches/ana_logic.inc: d_cosim, bridges, one kit inverter a net): CDS, CA and the bank with their
switches, and A's channel opened at p1's fall, as in use. G's channel carries vpre (vag + 150 mV, the
generator near its peak), so every G decision reads 1 and every A decision below the threshold
toggles the comparator's state; channel 2 carries vag. The tester drives A's input from a source
referenced to vag through a 10 kOhm kit resistor, with the pin's 1 pF: +500 mV for one clock after
reset (A steps down about 10 mV), then −50 mV, so that A.v1 ramps up about 1 mV a clock
(Cin / (CA + Cbk) = 0.0199) across the threshold, from about −7 to +8 mV. The step is read, not
assumed: the offset is the mean of the two readings about the flip, within half a step (1 mV steps
add about 0.3 mV rms of reading error in quadrature to a sample's offset, which can only raise the
sigma). The run is 20 clocks: 2 of reset, 1 to start, 1 down, 15 up and 1 more; it costs about
10 CPU s a clock at reltol 1e-4 (comp_offset at tt, 2026-12-23). The bench sets reltol 1e-4 and the
default chgtol (1e-14) over the configuration's looser setting: a StrongARM deciding on 0.5 mV of a
600 mV input lies below a relative tolerance of 1e-3 (notes/comparator-reltol.md).

Figures:

- offset_mv: A.v1 − vag where the threshold decision flips, the mean of A.v1 − vag at the channel's
  opening (cmpclk rising after p1 falls) of the last decision that reads 0 and the first that
  reads 1;
- resolve_ns: cmpclk rise (half vdd) to q within 10 % of vss and qb within 10 % of vdd (the later),
  at the last A decision that reads 0 (its input within one step of the threshold);
- window_ns: cmpclk rise to p2 rise at that decision, the gap in which it must resolve;
- g_errors: G decisions that did not read 1 over the ramp (0 expected);
- kick_v1_mv: peak-to-peak of A's v1 over the flip's decision window (cmpclk rise to p2 rise);
- kick_vag_mv: peak-to-peak of vag over the same window.

q is read a quarter period after each channel change (the logic samples it at the change; the SR
latch holds it). A run that does not reach its end, finds no flip within the ramp, or flips at its
first step prints 1e6 for every figure and says why.

### osc1..3

osc1, osc2 and osc3 run BQ1 (Q = 0.52), BQ2 (Q = 0.71) and BQ3 (Q = 1.93) alone in oscillator
mode, from reset with the generator precharge (architecture, Oscillator and osc1..3). Cn and Cx are
the oscillator-mode values of scripts/oscdesign.py (one Cn in all three biquads, so that one limiter
replica serves all three). The three share their surroundings (benches/osc_common.inc; architecture,
Benches: osc1..3): the biquad's bias, clock generator, switch decode and drivers. Each deck
instantiates its biquad as xbq with in and aux at vag and outputs v1 and v2, and sets the first
clock rise (tclk0). The switch decode is the logic's own (rtl/sw_decode.sv through rtl/osc_wrap.v,
d_cosim), its mode register on the logic's clock, and enters the analog through one kit inverter a
net (swdrv). The mode is reset (11, pre = 1: v1 precharged to vpre) until the fifth clock rise, then
oscillator (01); the bench's mode levels change in φ2 before that rise, through kit buffers, and the
logic registers them when p2 falls, in the gap before p1. The integrators are preset at rest (.ic),
since an SC integrator has no DC path (notes/whole-ip-operating-point.md), and the decks use KLU and
a 1 TOhm shunt on every node, as every whole-IP bench (notes/whole-ip-timestep-rshunt.md).

benches/osc_post.py reads the files that the deck writes in its run folder: osc.txt (wrdata of v1,
vag and vpre), osc_lim.txt (the limiter's node x and Cx's s1 plate), osc_caps.txt (the deck's Cn and
Cx) and osc_cpu.txt (the ngspice process's CPU time at the end of its control block, written by the
script itself from the deck: ngspice's own analysis time read twice the process's in decks with
d_cosim). It reads v1 once a clock, settled at the end of φ2 (integrator 1 transfers in φ1 and holds
through φ2), so that the switching transients, which cross vag many times near a zero crossing,
neither split a period nor count as a peak; the half-peaks are those of every complete half-cycle
from 0.5 ms after reset, at least seven of them, or the run fails, as it does on a missing or garbled
file or no oscillation.
benches/osc_post.py prints peak_mv (the half-peak of v1 about vag farthest from 150 mV, over every
period from 0.5 ms after reset), drift_pct (the largest change of a half-peak between consecutive
periods), freq_hz, release_mv (v1 − vag in the first φ1 after reset) against vpre_mv, the clamp
charge of the last whole period's halves (q_clamp_fc, from node x across Cx) against the negative
resistor's feed (q_feed_fc = Cn · fclk times the integral of v1 − vag over a half), and
cpu_s_per_clock.

### clkgen

clk (128 kHz, 50 %) comes from a source with 1 ns edges through a kit buffer (sg13g2_buf_1).
clkgen drives what it drives in the IP: p1, p2, p1e and p2e each one logic input pin (a kit
sg13g2_inv_1 input and 10 fF of wiring), cmpclk one NAND input of the comparator (a kit
sg13g2_nand2_1 input, its other input high, and 10 fF). clkgen has its own supply (vddk); the buffer
and the loads share vdd. The run starts from the operating point (clk low; the Schmitt triggers'
inputs sit at a rail, so it is unique), and clk starts at 1 us; a supply ramp from 0 V let the
solver's iterates run away in the loads' gates (notes/clkgen-schmitt-newton.md). Of two runs, one
counts the points a clock at the whole IP's settings (the configuration's gear, reltol 1e-3 and
chgtol 1e-13, which move these edges by about 1 ns: the clock generator at both settings,
2026-12-23), the other measures the edges at reltol 1e-4 and the default chgtol (1e-14), tight
enough for nanoseconds; KLU in both, maximum step 500 ns. The steady window is the four whole clocks
from 1 us + 2 tck; the edges are measured in the clock that starts at 1 us + 3 tck, at thresholds of
VDD/2. If the transient stops before its end, or an edge is not found, every figure prints 1e6.

Figures: gap12_ns (p1 falling to the first of p2 and p2e rising), gap21_ns (p2 falling to the first
of p1 and p1e rising), early1_ns (p1e falling to p1 falling) and early2_ns (the same for phase 2),
cmp_win1_ns (cmpclk rising after clk falls, at p1's fall, to p2 rising: the threshold decision's
window), cmp_win2_ns (cmpclk rising after clk rises, at p2e's fall, to p1 rising: the sign
decision's window), p2f_ns (clk
rising to p2 falling, where the logic's clock rises), idd_ua (clkgen's average supply current over
the steady window, its loads' charge included) and points_per_clock (accepted time points a clock
in the steady window: the simulation cost).

### ota_ac

The OTA is biased by the bias block from a bench 200 nA, with inp at vcm. Each open-loop copy closes
its DC loop through a 1e12 H inductor from a bench level shifter (inn ← out − (vag − vcm) − vofs),
so its output sits at vag + vofs whatever its offset, and the AC drive enters inn through 1 F: the
loop is open above about 1e-7 Hz. The copies have vofs = 0, −250 mV and +250 mV; each is loaded with
0.3 pF, a 0.2 pF output load and 0.1 pF of summing node (the unity-gain phase). It prints dc_gain_db
(at vag), gain_lo_db and gain_hi_db (at vag −/+ 250 mV: the linear output range), dc_gain_min_db
(the least of the three), ugf_hz, pm_ol_deg (unity feedback into 0.3 pF), idd_ua (the copy at vag),
and two settling errors, 3.5 us after an ideal 5 ns step, against the final value: settle_int_pct
(an integrator into its largest load: CA and the bank, 2.8 pF of feedback, 0.3 pF of input, 0.2 pF
of load) and settle_ug_pct (unity gain into 1.8 pF: reset, with CA's 1.3 pF on the summing node).

### bias_ref

A bench source puts 200 nA into iref. Four 0.8 pF cap_cmim kick caps are each precharged through a
kit transmission gate (NMOS w = 1 um, PMOS w = 2 um, l = 0.13 um) and then switched onto a reference
by a second one; the gates are driven with 5 ns edges, the two gates of a cap never on together
(100 ns gap):

| kick | charged to | switched onto, at | what it tests | figure |
|---|---|---|---|---|
| A | vcm | vag, 20.1 us | vag kicked down | kick_vag_mv |
| B | vag | vcm, 40.1 us | vcm kicked up | kick_vcm_mv |
| C | vpre | vag, 60.1 us | vag kicked up: the buffer's sink side | kick_vag_up_mv |
| D | vss | vcm, 80.1 us | vcm kicked down: the buffer's source side | kick_vcm_dn_mv |

Each kick figure is the reference's error 3.9 us (half a clock) after the switch closes, against its
level just before, in mV. Levels and supply current are taken over 10-19 us, before any kick. It
prints vag_mv, vag_err_mv (vag − vdd/2), vcm_mv, vpre_mv (vpre − vag), vlimneg_mv (vag minus the
NMOS replica's source), idd_bias_ua (iref included), the four kick figures, and dip_vag_mv (kick
A's largest excursion).

### bias_start

The bias block's start-up: two copies of it, each with its own supply ramped from 0 V to vdd, one in
1 us and one in 1 ms, iref ramped with its supply, 1 pF of cap_cmim on each iref pin, and on each
copy's lines their neighbours in the IP: six OTAs (three biquads' worth), each in unity gain at vcm
with 1 pF on its output, and 10 fF of wire on vag and vcm. The transient starts from 0 V on every
node (uic: no operating point, no initial condition) and runs 300 us past the 1 ms ramp. The
operating point that each line must return to is the DC solution with the supplies up. A line's
band is 1 % of its distance from the rail it biases from (vbp and vcp from vdd; vbn, vcn, vag, vcm
and vpre from vss). benches/bias_start_post.py prints settle_us_LINE_COPY (the last entry into the
band after that copy's ramp ends, interpolated), unsettled (lines still outside at the run's end,
whose figure is then a lower bound), and settle_us, the worst of the fourteen. The bench sets
reltol 1e-4, abstol 1e-12 and a 1 Tohm shunt on every node (notes/bias-start-dead-state.md).

### limiter_iv

One clamp pair at the replica's gate bias: the limiter with its gates on the bias block's vlimp and
vlimn (as in oscillator mode), node x held at vag, and v1 swept in DC from vag − 250 mV to
vag + 250 mV; bench sources only (supply, iref, and the v1 and x sources). It prints the current that
the pair passes from v1 to x at v1 = vpre (top clamp, i_top_pa) and at v1 = 2 vag − vpre (bottom
clamp, i_bot_pa), the effective slope of each (ut_top_mv, ut_bot_mv: mV per e-fold over the 30 mV
below that point), and vlim_mv = vpre − vag, and writes the whole curve to limiter_iv.txt for
scripts/oscdesign.py.

### tgate_ron

The tgate, fully on (en = vdd, enb = vss), carries a 10 mV difference centred on the level under
test (one op, no switching); the on-resistance is that difference over the current. It prints
ron_vag_kohm, the default size at vag = VDD/2, where body effect leaves the least overdrive on both
devices; ron_vcm_kohm at vcm (0.35 V), the summing-node reference, mostly on the NMOS side;
ron_top_kohm at vag + 250 mV, the top of the signal range; and ron_vag_x4_kohm, four times the
default widths at vag, the size for the largest (1.3 pF) caps. The figures are read at every
corner; slow_cold is the worst.
