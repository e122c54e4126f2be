# stability: the OTA loops miss 60 deg in the biquads' own networks

**Seen.** Around ideal capacitors with 0.2-0.3 pF loads every OTA loop had 73.6-79.4 deg (the earlier
bench, signoff sim at three corners, 2026-12-23 06:30 UTC). With
each loop broken inside the biquad's own netlist (switches, kit capacitors, limiter, the loads of
the IP: wire, mux channel with the comparator, the neighbours' branches; benches/stability.py),
signoff sim stability on 2026-12-23 (slow_cold 23:20-23:23 UTC, tt 23:20-23:24, fast_hot
23:24-23:27; the same figures again on the final tree, 23:47-23:55; cn1 at the default tgate, CB's
and the bank's switches as now) printed, in degrees (hfil1's crossover in MHz):

| loop (BQ1 / BQ2 / BQ3) | slow_cold | tt | fast_hot |
|---|---|---|---|
| fil1: OTA1 integrating, filter | 60.6 / 60.7 / 56.6 | 64.4 / 65.0 / 62.5 | 64.7 / 65.4 / 63.0 |
| fil2, osc2: OTA2 integrating | 64.1 / 63.9 / 64.8 | 62.3 / 62.2 / 63.0 | 63.4 / 63.2 / 64.1 |
| osc1: OTA1 integrating, oscillator | 61.9 / 61.2 / 56.8 | 67.5 / 67.0 / 64.1 | 67.8 / 67.4 / 64.5 |
| ana1: OTA1 with CA and the bank | 59.1 / 59.4 / 59.1 | 74.0 / 74.1 / 73.9 | 75.6 / 75.6 / 75.4 |
| cds1: OTA1 unity gain, analyzer phi2 | 65.4 / 63.5 / 62.9 | 61.6 / 60.3 / 59.9 | 62.0 / 60.9 / 60.5 |
| ana2, rst2: OTA2 unity gain | 96.6 / 96.9 / 94.6 | 91.4 / 92.5 / 86.7 | 87.5 / 88.5 / 83.0 |
| rst1: OTA1 unity gain, reset | 84.7 / 82.7 / 90.5 | 74.5 / 72.3 / 82.9 | 71.7 / 69.7 / 79.4 |
| hfil1: OTA1 holding, filter phi2 | 27.9 / 28.5 / 25.9 (8.6-8.8) | 41.7 / 42.2 / 40.1 | 43.8 / 44.3 / 42.1 |
| hfil2, hosc2: OTA2 holding | 57.7 / 57.5 / 58.5 | 58.8 / 58.6 / 59.4 | 60.3 / 60.2 / 61.0 |
| hosc1: OTA1 holding, oscillator phi2 | 61.4 / 62.1 / 59.2 | 71.7 / 72.1 / 70.5 | 73.2 / 73.6 / 71.9 |
| vag buffer, vcm buffer | 84.9, 87.5 | 84.1, 86.6 | 83.3, 86.6 |

pm_min_deg 25.9 (slow_cold), 40.1 (tt), 42.1 (fast_hot): row ota_pm is missed at every corner.
Without the holding loops it would still miss: at slow_cold BQ3 fil1 56.6 and the analyzer loops
59.1-59.4 (cn1 at 2x mends these: 63.2 and 68.5-68.7), and at tt BQ3 cds1 59.9 (unity gain through
the summing-node switch, light load; cn1 plays no part in it).

**Cause.** Two, one under the other.
1. The switches in series with the integrating capacitors (a minimum tgate is about 250 kOhm at
   vag at slow_cold) put a pole near the crossover: the summing node's capacitance behind the
   switch. OTA2's integrating loop had 43.3 deg at slow_cold with CB's switch at the default size.
2. The OTA's own margin into a light load. In filter mode an OTA holding its state drives only its
   wire, junctions and the integrating capacitor (feedback factor near 1), and crosses over at
   8.5-9 MHz, where the phase already lies about 65 deg beyond the integrator's 90 (bq1_hfil1 at
   slow_cold: -155 deg at 8.95 MHz). The OTA's non-dominant poles take that; the likeliest is the
   folding node of the 0.13 uA branches, loaded by the NMOS cascode's 12u x 3u gate and the sink's
   drain (not separated from the mirror's pole here).
   That is why hfil1 stays at 40-47 deg at tt and fast_hot for any width of cn1 (cn1 table,
   notes/stability-cn1-table.md): it is not the switch there. The earlier bench loaded each OTA with
   0.2-0.3 pF, which the IP does not give it.

**Fix.** Within the switches that can be sized freely: CB's switch xcn2 at 32x the default tgate
(fil2 43.3 -> 64.1 deg at slow_cold), the bank's xbka 16x and xbks 4x (A's loop at slow_cold with cn1 at
2x: +0.8 deg in BQ3, +3.2 in BQ1); the parking switches stay minimal. That mends cause 1 for CB and the bank.
cn1 belongs to the analyzer's charge budget as well (its table is in notes/stability-cn1-table.md).

Cause 2 needs the OTA or its load, neither of which this change touches. Scratch runs of the bench
(bench-local copies of the biquads with a cap_cmim from each OTA output, v1 and v2, to vss; not in
the netlists), 2026-12-23:
- 100 fF, cn1 2x, BQ3's loops (23:33-23:39 UTC): least 58.2 deg at slow_cold (hfil1), 63.8 at tt;
- 150 fF, cn1 1x, ten loops of BQ1 and BQ3 at slow_cold (23:37-23:39): least 57.2 (BQ3 hfil1);
- 200 fF, cn1 1x, the whole bench (slow_cold and tt 23:39-23:43, fast_hot 23:43-23:47): every loop
  >= 62.1 deg at slow_cold (BQ3 hfil1; analyzer loops 66.4-67.2, BQ3 fil1 67.2), >= 71.8 at tt and
  >= 72.3 at fast_hot: the row met at all three corners;
- 200 fF, cn1 2x, BQ3's loops (23:33-23:39): least 68.3 at slow_cold (hfil1), 72.4 at tt.
So about 0.2 pF on each OTA output (2.4 pF of MIM in the six OTAs), or an OTA whose folding-node pole
sits well above the 9 MHz crossover at slow_cold, meets 60 deg, and with the capacitors cn1 can stay
at the default width. Not applied here: the load capacitors and the OTA are not part of this change.
The load slows each OTA's settling: its 3.5 us settling figure must be checked with 0.2 pF more.
Until then the row is open.
