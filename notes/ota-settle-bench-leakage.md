# ota_ac bench: integrator output parked at 17 mV

**Seen.** In the settling part of benches/ota_ac.sp the integrator's output sat at 17 mV instead of
vag, so its step did not measure settling.

**Cause.** Its DC path was a 1e12 Ohm resistor from the level-shifted output to the summing node.
The input pair's gate leakage (pA) across 1e12 Ohm moved the summing node by volts.

**Fix.** A bench switch (ron 1 kOhm) holds the summing node at the level-shifted output until 1 us
and then opens; the gate leakage then drifts the 2.8 pF feedback cap by microvolts over the run.
The AC copies keep their 1e12 H inductor, which carries the leakage without a drop.
