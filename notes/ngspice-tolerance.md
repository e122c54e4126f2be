# ngspice tolerance: reltol 1e-3 makes a wrong biquad

Seen: BQ3 in filter mode from rest, 0.5-1 ms window: v2's peak read 380 mV at reltol 1e-3, 317 mV
at 1e-4 and 241 mV at 1e-5 (gear), i.e. the start-up transient's amplitude moves with the tolerance.
In steady state (4-5 ms) reltol 1e-4 and 1e-5 agree (317.6 and 318.0 mV above vag).

Cause (likely, not isolated): the start-up excursions reach 450 mV, beyond the OTAs' linear range, where the charge the
integration loses per step is largest; at 1e-3 that loss builds up over a high-Q loop.

Fix: every bench keeps reltol 1e-4 (signoff/fumefilter.toml [spice]); whole-IP benches start from
preset states (gain) or from reset (phases), never from a large transient.
