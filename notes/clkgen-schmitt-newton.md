# Whole IP: 'timestep too small' from the clock generator's Schmitt triggers

Seen: every whole-IP and oscillator run stopped sooner or later with 'timestep too small', a step of
about 1e-19 s and 'cause unrecorded' or 'trouble with node iref_pin', at a different clock for
every change of settings or circuit (notes/whole-ip-clock-breakpoints.md). The idd bench at tt
stopped at 89.94 us, 1 ns after a clock edge; the same deck passed with a 1 Gohm across the
reference source, with cshunt, abstol 1e-11, trap or without KLU, and failed with vntol 1e-5 or
without rshunt (scratch copies of its run folder, 2026-12-23 07:33-07:36 UTC). With cshunt in the
configuration the gain, osc2, osc3 and phase1 runs still stopped (07:40-08:00 UTC).

How it was found: with 'set ngdebug' the run printed 'node iref_pin is nan' at the failure: iref_pin
is only the first node that the convergence test reads, the whole solution was NaN. A scratch
shim preloaded into ngspice wrapped the eval function of the kit's PSP and r3_cmc OSDI libraries
and printed every Newton iterate in which a device saw a terminal beyond 5 V (not part of the
project). It showed, every clock, iterates of -7 to -25 V at the outputs and stack nodes of the
Schmitt triggers and the NOR gates after them, which the solver recovered from; and at the failing
step, d1 (the lead delay's Schmitt output) at -92 V, then 6e8 V, the RC node x1 at -1.2e16 V, then
NaN.

Cause: a Schmitt trigger is bistable; at its trip point the gain of its loop is unbounded, and its
output and stack nodes had 1-2 fF of their own. The RC ramp before it is slow, so the solver
arrives at the trip point with steps of a nanosecond or so, where C/h of those nodes is far below
the loop's negative conductance: Newton's step there is unbounded. ngspice's own MOS models limit
each iteration's voltage change; the kit's PSP (OSDI) does not. And ngspice starts every retry of a
rejected step from the last iterate, which a PSP device then evaluates: once that is NaN, every
retry is, down to the minimum step. The failure came wherever the solver happened to step into a
trip point with a large step, so any change of settings moved it.

A second source of the same kind: the bench's clock. The oscillator bench drives clk from a kit
buffer alone (the clock generator's gates are its only load) and its source had 5 ns edges: the
buffer switched inside a step of half a nanosecond, and its output's iterates reached -56 V at
every clock edge; at 0.49 ms one such edge ran on into the gap delay's Schmitt trigger (d2 at
-2,220 V, x2 at 9,400 V) and stopped the run, with 20 fF on d2 already (osc2 at tt, 08:20 UTC).

Fix: each Schmitt trigger's output node has 20 fF of cap_cmim and each of its two stack nodes 5 fF
(spice/clkgen.spice); the phases and cmpclk have 5 fF wire loads to the logic and the comparator,
and the comparator's SR latch outputs 5 fF each (a precaution: the StrongARM's outputs reached
+-28 V in iterates at the start of test mode and recovered; q itself was not seen to run away); the nets between the clock generator's stages
(clkb, d1b, d2b) 5 fF wire loads each; the benches' clock source has 0.5 ns edges (benches/clock.inc),
after which ngspice's first step is a tenth of that. The shim then showed no Schmitt node beyond 5 V; the
remaining overshoots (6-12 V, at the NOR outputs, the same in every clock) are recovered, and the
idd deck ran to its end (6.61 uA). The caps add 1.1-1.4 ns to each delay at fast_hot; r1 went from
87 to 63 um (45 to 33 kOhm) and r2 from 152 to 120 um (78 to 62 kOhm), so that the lead and gap at
fast_hot are again 4.0 and 6.6 ns (benches/clkgen.sp). The clkgen bench itself now starts from the
operating point: its supply ramp from 0 V (uic) ran into the same kind of runaway in its loads'
gates at 0.6 V at slow_cold.

What is left: the same kind of runaway elsewhere. At slow_cold with the oscillator benches' 500 ns
maximum step, osc3 stopped at 4.3 us (an OTA in its reset state: the folded cascode's inner node and
then the output ran to 6-9 V in the first iterate of a 180 ns step, and every retry began from
there) and osc2 at 4.12 ms (signoff sim, 09:52-10:05 UTC); the other seven oscillator runs ended.
The Schmitt output d1 still reaches 35 V in iterates at slow_cold, recovered each time (the shim, on
a copy of the osc3 run at 100 ns). PSP without voltage limiting makes every node that can take a
large Newton step a risk; the fixes here bound the ones that were found.

## Again with 20 fF: the gap delay's Schmitt trigger (2026-12-23)

Seen: with the OTAs' wire loads in place (notes/ota-internal-node-runaway.md), osc3 at tt stopped
at 375.1 us, 17 ns after a clock fall. osdi_trap on a copy of the run: d2 at -6,560 V and its NMOS
stack node at -2,700 V in the failing step's iterates, then NaN everywhere. The same Schmitt trigger
had run d2 to -123 to -139 V in iterates at every clock fall before (recovered), so 20 fF did not
bound the loop at the steps of 1-2 ns that the solver takes on the 6 ns RC ramp.

Fix: 40 fF on each Schmitt output and 10 fF on each stack node (cap_cmim), and estimated wire loads
on every other inner node (x1, x2, d1, d2, the stack joints). In the same scratch run to 200 us the
Schmitt nodes then stayed within 5 V in every iterate (with 80 fF and 20 fF alike); what still
overshoots, recovered each clock, are the output NOR gates (up to 23 V). r1 went from 63 to 48 um
(25 kOhm) and r2 from 120 to 102 um (53 kOhm), so that the delays are again those they protect
(benches/clkgen.sp, signoff sim, 2026-12-23 23:13-23:15 UTC):

| corner | gap12 / gap21 (ns) | lead1 / lead2 (ns) | comparator windows (ns) | idd (uA) | points a clock |
|---|---|---|---|---|---|
| fast_hot | 6.60 / 7.08 | 4.01 / 4.32 | 10.44 / 11.25 | 0.111 | 73 |
| tt | 9.68 / 10.61 | 6.00 / 6.50 | 15.41 / 16.88 | 0.091 | 74 |
| slow_cold | 15.08 / 16.99 | 9.68 / 10.62 | 24.21 / 27.19 | 0.084 | 74 |
