# clkgen: 60 accepted time points a clock is not reached (about 300)

Seen: benches/clkgen.sp prints points_per_clock = 304.5 at tt, 295.5 at slow_cold, 297.5 at
fast_hot (signoff sim, 2026-12-23 03:13; gear, reltol 1e-4, KLU, maximum step 500 ns), against a
budget of 60.

Cause: the cost is set by the number of separate edge events, not by the devices. ngspice lets a
step at most double, so every isolated edge costs the points inside it (about 10 for each gate in
series at reltol 1e-4) plus the climb back from steps of 10-40 ps (8 points to the next event
7 ns later, 15 to 500 ns). Measured alone (scratch, tt, same settings): the kit clk buffer driven
by the 1 ns source, 66.5 points a clock; with one sg13g2_inv_1 and 10 fF on it, 88.5. Slower edges
cost more, not less (buffer with 200 fF: 110 against 84 at 1 us maximum step). The phases need
three events at each clk edge (clk with the early fall, the lead's end, the gap's end); per half
clock these take about 49, 36 and 45 points, with 14 to climb back and 10 at the maximum step.
At reltol 1e-3 the same deck takes 142 points a clock (the buffer with one inverter 61).

Tried: cmpclk as one AOI22 (XOR of clk and d2, in parallel with the phases instead of after p1e,
p2e): 284 against 303 (tt, 1 us maximum step), not kept, since cmpclk then rises a few tens of ps
before p1e falls. A ratioed-latch delay stage giving both polarities at once (38 MOS, four RC
nodes): 274; not kept (wider threshold spread, a drooping output before the flip).

Status: open. The budget assumed about 10-15 points an edge group; at reltol 1e-4 one isolated
edge of two kit gates already takes about 40. The whole-IP budget (150 a clock with six to eight
edge groups) needs the same correction, or reltol 1e-3 where the convergence study allows it.
