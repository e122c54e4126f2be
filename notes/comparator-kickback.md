# comparator: kickback starves the input pair and becomes offset

Cause: when the StrongARM's tail opens, ts rises 0.3-0.5 V (it leaks down to about vag + |Vtp|
during the 3.9 us reset) and the input pair's gates follow it through Cgs (about 100 fF) until
their channel charge (10-40 fC) has come in through the source. cmp_in reaches the gate through a
mux3 switch and 10 fF of wire, so:
- with inn straight on vag (stiff) and inp behind the switch, cmp_in was kicked 100 mV while vag
  did not move: every A decision read 1 down to -12 mV (benches/comp_offset.sp, tt);
- with an always-on copy of the mux switch on inn, the kick became common, but the gates then sat
  near the tail's level and the pair starved: at slow_cold no decision within 10 ns with the
  default switch (9.6 ns at best with a 1 mV step), and the far ends (v1 at 1 pF against vag at
  16 pF) left -3.5 to -7.5 mV of systematic offset;
- the two switches' own mismatch turned the common kick into a differential one: offset sigma
  3.4 mV over 5 samples at tt, 3.0 mV from the switches alone (scratch runs, 6 samples).

Fix (spice/comparator.spice, spice/mux3.spice): a PMOS input pair (less channel charge than an NMOS
pair of equal offset), 0.5 um long; 100 fF of cap_cmim on each gate, so the charge comes from
there first; the mux switch and its copy on inn at 4x conductance and twice the default length
(half the relative mismatch). Result: offset sigma 1.54 mV over 30 samples at tt; systematic
offset -1.75 to +0.25 mV over the corners; decision 6.2 ns at slow_cold
(benches/comp_offset.sp, 2026-12-23).

Left: each decision still takes 10-35 fC from the v1 node (kick_v1_mv: 11-34 mV on the bench's
1 pF), and each channel change moves cmp_in's 130 fF times the two v1 nodes' difference into the
v1 switched in. A current-limited tail (0.5u long) cut the fast_hot kick by 40% but missed 10 ns
at slow_cold.
