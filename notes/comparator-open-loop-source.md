# The comparator's offset follows the analyzer's open-loop output

## Failure

comp_offset, fed by the real analyzer (BQ3 in CDS, A's channel opening at p1's fall, a lead after
CA's switch), signoff sim at tt with 30 mismatch samples:
- default tgate in the channels and the inn copy: -1.62, -0.71, +1.72, +1.60, +3.09, -3.14 mV on
  the first 6 samples (2026-12-24 00:19-00:26 UTC, stopped there): sigma about 2.4 mV;
- 4x, 0.26 um long (the size of the earlier hold, 1.21 mV sigma over 30 samples behind an ideal
  source through 20 kOhm): 4 of the first 6 samples found no flip within -7..+8 mV, the others read
  -4.5 and +16.5 mV, and A.v1 moved 45-48 mV in the decision window (00:26-00:34 UTC, stopped there).

## Cause

A's channel now opens when OTA1 is open loop: cn1 opened a lead earlier and ug1 is still off, so
v1 is a high-impedance node, while the comparator's inn copy opens onto vag, held by its
decoupling. The channel's charge at opening then splits mostly onto cmp_in, the copy's mostly onto
vag; their difference is an offset that grows with the switch and follows the OTA's output
impedance, which varies from sample to sample. Before the new order the channel opened onto v1 in
closed loop, a low impedance like vag's, and the two matched.

## Fix

The default (smallest) tgate in the channels and the inn copy: sigma 1.91 mV over 30 samples (offsets
-3.51 to +3.90 mV; signoff sim comp_offset at tt, 2026-12-24 00:35-01:10 UTC), within the row's
2 mV but with little margin. Not tried yet: a matched high impedance behind the inn copy, or bottom-plate sampling
of the hold caps, which would take the sample at a ground-side switch's opening whatever the
channel's far side.
