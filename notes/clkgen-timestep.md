# Clock generator: 'timestep too small' at an OTA's tail node

Seen: osc3 with the first clock generator (RC delay elements: weak long PMOS charging a MIM cap,
then a starved inverter) stopped at 56.8 us with 'Timestep too small ... trouble with node
xbq.xbq.xo1.cs' (OTA1's tail node), at quiet instants in the gaps. The same biquad and decoder with
ideal phase sources ran through (150 us with 5 ns edges; 1.5 ms with 3 ns edges and the kit-cell decoder). Options tried on the failing deck: rshunt 1e12, gmin 1e-15,
trap, maxord 2, trtol 1 or 3, itl4 60-100, 10 fF on the tail node, 30-300 fF on every control net
or phase, a different input-pair layout (ng, bulk): all still stopped; chgtol 1e-16 ran through at
23 s a clock, too slow to use.

Cause: not isolated; the slow ramps of the delay elements are the suspect (the ideal phases differ
from the real ones only there).

Fix: the delay elements were replaced: each RC ramp now drives only a Schmitt trigger, and every
other node of clkgen switches sharply (spice/clkgen.spice). osc3 has not been rerun with the new
clkgen in this change.
