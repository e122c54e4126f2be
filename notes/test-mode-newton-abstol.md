# Test mode: Newton never converged on near-zero branch currents

## Failure

In test mode the whole IP cost 60-160 CPU s a simulated clock at tt: in the reset step that opens
a phase, steps of about 40 ns ran up to 101 Newton iterations without converging and were cut by 8,
although every MOS terminal had converged (notes/sim-cost-per-clock.md).

## Cause

A scratch shim preloaded into ngspice (the same entry point as scripts/osdi_trap.c) compared the
whole solution vector between successive Newton iterations, with ngspice's own tests: a voltage
unknown within reltol of its value plus vntol, a current unknown within reltol plus abstol (1e-12 A
by default). Every voltage had converged after two or three iterations. What failed, iteration
after iteration, were current unknowns near zero:

- the branch current of the bench's input source (`vin`, 0 V between in_src and vag): about
  -3e-10 A, changing by up to 2e-10 A from one iteration to the next;
- with that source replaced by a resistor (scratch), the two current branches that the kit's
  resistor model (r3_cmc) carries inside each instance, in the bench's 10 kohm input resistor:
  about 3e-10 A, changing by as much.

Once the input disconnect opens in test mode, the input resistor carries no current: its current
is the difference of two node voltages, each converged to about 1 uV, over 10 kohm, so it dithers at
a few 1e-10 A, two orders above abstol. In filter mode the same branch carries the input current, and
its tolerance is reltol of that. The node voltages were converged all along; only a tolerance that the
solution cannot reach kept Newton going.

## Fix

abstol = 1e-9 A in the configuration's options. A current unknown is then converged within 1 nA plus
reltol of its value. The figures that rest on currents are not touched: the supply current is 6.6 uA
(reltol gives 7 nA there anyway), and the kit resistors' branch currents follow from node voltages
that are still converged to reltol and vntol.

With the fix, the test mode's steps grew to the maximum step. At 250 and 500 ns the iterates of
BQ3's second OTA ran away at the first large step after the biquads entered reset (scratch runs
to 125 us: 'timestep too small' at 110.2 and 109.9 us; the shim showed the OTA's internal nodes at
17 V after five iterations and NaN after ten), and ngspice retries a failed step from the last
iterate, so it never recovered. The phase benches take a maximum step of 100 ns: the same window,
0-125 us of phase 2 with 2 clocks of test mode, then ran through in 36 CPU s, 2,834 accepted points.

## Check

The phase benches at tt end with a count (doc/design_review.rst, the phase rows); the convergence
study (notes/sim-cost-per-clock.md) includes abstol.
