# Whole IP: 'timestep too small, cause unrecorded' at a clock edge

Seen: the gain bench's 1 kHz run (whole IP, filter mode, KLU, reltol 1e-3, chgtol 1e-13) stopped at
97.75 us, exactly a rise of the bench's clock source, with 'Timestep too small ... cause
unrecorded'; without KLU it stopped at the same instant, and with the default chgtol at another
edge (39.16 us). The last time point took 71 Newton iterations; the iterate blew up across the bias
string (the kit resistors warned of voltages beyond their vmax). With the comparator replaced by
fixed levels, or the input at DC, the same run went past that instant: the failure hangs on the
exact sequence of steps, not on one block (scratch decks in a run folder, not benches).

Cause: nodes with no conductance to ground but the off switches' leakage (the plates and shared
right-hand nodes of the SC branches float in every non-overlap gap, the limiter's and the bank's
parked plates between two off devices) leave the matrix nearly singular at a large step; ngspice's
gmin reaches device junctions only.

Fix: every whole-IP run sets rshunt = 1e12 (1 Tohm from every node to ground; scripts/ngrun.py,
benches/idd.sp, benches/osc_common.inc). The same run then passed with 7,776 iterations for 1,304
points (rshunt = 1e13 still stopped at 97.75 us). Cost of the shunt to the figures: on a summing
node at vcm it leaks 0.35 pA, which in filter mode acts as a DC input of 0.35 pA / (25 fF x 128 kHz)
= 0.11 mV, and over an analyzer's integrate period (1 ms) puts 0.35 fC on CA and its bank (1.6 pF
in BQ1): 0.2 mV against a signal of about 100 mV. DC offsets cancel over the whole integrate
period, and the convergence study (notes/sim-cost-per-clock.md) compares the figures.
