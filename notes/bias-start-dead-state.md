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

**Fix.** No branch of the block takes its current from a line that its own current makes. The vcp
diode is sunk by a mirror of iref's own diode (xmncp's gate on iref, not vbn), which the bench
current always drives; the vcn diode is fed by a copy of the vcp diode (xmpcn's gate on vcp, not
vbp). The chain runs one way: iref, vcp, vcn, vbp, vbn. The vcn diode became three fingers of 66 um
and xmncp 25 um long, so that every level stays where it was: at the three corners vbp, vbn, vcn,
vag, vcm and vpre within 1.2 mV of their values before the change, vcp within 7 mV, the supply
current 11-27 nA higher (bias_start's operating points and bias_ref, signoff sim, 2026-12-25).

With the dead state gone the bench read 94.5 us at tt and 137.2 us at slow_cold: the lines were up
within 45 us, but the limiter replica's loop was not. Its 1 pF dominant-pole cap on rnd had to be
slewed 0.8-0.95 V by I0 = 12.5 nA (65-75 us), and until the NMOS replica conducts, the I0 that the
PMOS replica draws from vpre is not returned into vneg, which holds vag_t 13 mV (tt) to 18 mV
(slow_cold) low (scratch runs of the bench's deck). The cap became 0.25 pF and vlimn's own 1 pF
went (the follower drives vlimn, with the replica's gate on it): the loop's phase margin went from
70-76 deg at 33-39 kHz to 75-80 deg at 147-160 kHz (scratch AC runs, loop broken at the follower's
gate, three corners, 2026-12-25). Options not taken: splitting the tap caps between vdd and vss so
that the string starts at its ratios (it passes supply noise to vag above the tap filters' corner),
and the cap's foot on vpre (it couples the precharge's dips into vlimn).

**Result.** bias_start 57.04 us at tt, 83.85 us at slow_cold, 34.59 us at fast_hot (signoff sim,
2026-12-25).
