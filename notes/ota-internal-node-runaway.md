# OTA and bias: runaway iterates on bare internal nodes, and the wire loads that bound them

## Failure

osc3 at tt (the configuration's settings: gear, reltol 1e-3, maximum step 500 ns) stopped with
'timestep too small' at 4.25 us, 250 ns after the first clock edge, with trouble at BQ3's first OTA's
tail node (xbq.xo1.cs). Phases 1 and 3 stopped the same way within 50 ns steps about 250 ns after a
clock edge (notes/test-mode-edge-breakpoints.md).

## Cause

The kit's PSP has no voltage limiting in Newton, and ngspice retries a failed step from the last
iterate. The OTA's tail, folding, mirror and cascode nodes (cs, f1, f2, d1, e1, e2) carried only
their devices' own junction and overlap capacitance, and their currents are 0.1-0.5 uA: within a
step of a few hundred ns, C/h on such a node is far below the conductances that a step of tens of
mV at the output moves, and an iterate there is unbounded (the mirror nodes went to 3 V, then to
hundreds of volts). The specification asks for estimated wire loads on the schematics anyway, and
the OTA had none.

## Fix

Every internal node of the OTA, the bias block (the reference input's run from its pin, the
cascode joints, the string taps, the stacked current units, the two buffers' tail, mirror and
first-stage nodes) and the clock generator carries an estimated wire load (kit cparasitic; 1-3 fF
for the routing within a block, 10 fF for the reference input's run), each with its reason beside
it. The limiter has no internal node. The clock generator's outputs carry none of their own: their
runs to the logic and the comparator are nets between blocks, whose 10 fF loads sit at the parent
level, and the oscillator benches now add the same 10 fF on all five (p1, p2, p1e, p2e, cmpclk)
rather than 10 fF on four over the clock generator's own 5 fF (the same wire counted twice).

## Result

- OTA, scratch AC run of benches/ota_ac.sp at tt (reltol 1e-4, 2026-12-23 23:13 UTC), with the loads
  against without: DC gain 64.4 dB both (61.8 dB at vag - 250 mV), unity-gain frequency 2.98 MHz
  against 3.00, phase margin into 0.3 pF 71.3 deg against 72.7, supply 0.728 uA both, settling
  errors 0.013 % (integrator) and 0.005 % (unity gain) both. At slow_cold (same scratch run,
  23:59 UTC): 64.5 dB both, 3.09 MHz against 3.11, 70.2 deg against 71.8. No figure moves
  materially; the loops' margins with the biquads' networks (the stability bench) were not rerun.
- osc3 at tt with these loads: first stopped at 375.1 us, 17 ns after a clock fall, at the clock
  generator's gap Schmitt trigger (d2 at -6,500 V in an iterate; osdi_trap): see
  notes/clkgen-schmitt-newton.md for its fix. With that fix osc3 at tt ran to its end: peak
  141.63 mV, drift 0.294 %, 1002.3 Hz, 0.739 CPU s a clock (signoff sim, 23:14-23:22 UTC).
- With the same netlists (signoff sim, 2026-12-23/24 UTC): osc1 at tt 140.63 mV, drift 0.183 %,
  1014.7 Hz, 0.748 CPU s a clock (23:22-23:30); osc2 at tt 140.38 mV, 0.140 %, 1005.8 Hz, 0.763
  (23:30-23:38); osc3 at slow_cold 127.70 mV, 0.020 %, 1000.5 Hz, 0.862 (23:38-23:47); osc3 at
  fast_hot 156.65 mV, 0.725 %, 1004.3 Hz, 0.720 (23:48-23:56); idd at tt 6.638 uA, 2.48 CPU s a
  clock (00:46-00:48); gain at tt -3.110 dB, swing 190.16 mV, 2.35 CPU s a clock (00:46-00:58).
  All met; the other corners of osc1, osc2, idd and gain were not rerun.
- The OTA's iterates still leave 5 V once, in the first long step after the first clock edge
  (4.32 us: BQ3's first OTA and the vcm buffer, up to a few hundred volts), and recover there
  (osdi_trap on a scratch copy of osc3 to 200 us). The loads bound them; they do not keep them
  within the rails.
