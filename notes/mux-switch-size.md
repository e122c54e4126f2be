# mux3: switch size set by the comparator, not by settling

Cause: cmp_in settles after a channel change within 1 us with the default tgate, but the
comparator takes its input pair's channel charge through this switch within the decision:
- default size: the gates starved, a 1 mV decision took 9.6 ns at slow_cold (10 ns budget);
- 4x width at 0.13u: 6.6 ns, but the switch and its copy on the comparator's inn differ by their
  Vt and length mismatch, which turns the common kick into offset: 1.96 mV sigma (8 samples, tt).

Fix: 4x the default conductance, drawn at 0.26u (wn 2.4u, wp 4.8u): 1.16 mV over 8 samples with the
comparator's 100 fF gate caps, 1.54 mV over 30 samples in the final design. Larger switches would
add junction capacitance to cmp_in and channel charge injected at each change into the v1 nodes.

## The default size again (after the hold and the new order)

Once each channel opens before the comparator decides (the hold), the kick no longer passes a
channel during the decision, and the 4x channel's own charge was the larger harm to the analyzer: it
opened onto A.v1 while CA was still on v1 and left about 1.8 fC in the state each clock (0.75 mV a
clock in BQ1, notes/analyzer-charge-per-clock.md). With A's channel opening a lead after CA's switch
that charge stays out of the state, but it now lands on the analyzer's open-loop output, and the
offset follows (notes/comparator-open-loop-source.md): the channels and the comparator's inn copy
are the default tgate.
