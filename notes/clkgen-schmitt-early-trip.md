# clkgen: the Schmitt triggers tripped early under large time steps

Cause: the delays are RC ramps into six-transistor Schmitt triggers. With minimum-length feedback
devices the hysteresis was wide (0.36-0.63 VDD at fast_hot), and inside it both output states are
solutions. On the smooth ramp the solver took one 1.4 ns step (x2 from 0.62 V to 0.78 V), and at
the next step the output had already left its rail: the trip came at x2 = 0.78 V instead of 0.88 V,
1 ns early. The gap at fast_hot read 5.30 ns in one run and 6.44 ns in another that differed only
in solver details (KLU or not, 1 fF stack loads or not); clock-to-clock spread up to 0.15 ns.
(Scratch runs of benches/clkgen.sp's circuit with r1 = 66 um, r2 = 120 um.)

Fix: longer feedback devices (l = 0.6 um) narrow the hysteresis to 0.44-0.56 VDD at fast_hot
(0.41-0.61 VDD at tt) while keeping the loop regenerative. KLU and the default solver then give
the same figures at fast_hot, and the edges of successive clocks agree within 0.08 ns at tt.
