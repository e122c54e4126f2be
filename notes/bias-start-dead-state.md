# bias: a state with no current, left only by leakage

**Seen.** The bench bias_start (the bias block with the IP's six OTAs on its lines, supply ramped
from 0 V with no initial condition, iref ramped with it) on the block as it stood: the references and
OTA bias lines came within 1 % of their operating points 876.74 us after the end of the 1 us ramp at
tt, had not come 1299 us after it at slow_cold, and took 89.10 us at fast_hot (signoff sim,
2026-12-25), against the 100 us of the start-up row. Every bench before it started from an operating
point or from preset integrators, so none saw it.

**Cause.** The block was self-biased through its cascode gates. vbp's diode got its current from
iref's mirror only through a cascode gated by vcn, and vcn's diode got its current from a PMOS gated
by vbp; likewise vbn's branch through a cascode gated by vcp, whose diode was sunk by an NMOS gated by
vbn. Each loop has a solution with no current (vbp at vdd and vcn at 0; vbn at 0 and vcp at vdd),
and the 1 pF line decoupling (vbp and vcp to vdd, vbn and vcn to vss) holds the block in it while the
supply rises. Only junction and subthreshold leakage moves it out.

**Bench settings.** At the configuration's reltol of 1e-3 the run stopped ('timestep too small') as
the OTAs' cascodes came on: the iterates on their mirror nodes ran to 22 V. The bench sets reltol
1e-4 (about 10 CPU s a run) and, as every whole-IP bench, a 1 Tohm shunt on every node, since the
OTAs' nodes float between off devices while the bias is dead.
