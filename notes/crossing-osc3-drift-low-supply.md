# Crossing: BQ3's oscillator drift with fast MOS, hot, at the low supply

**Seen.** osc3 at crossing 2 (ff, 1.08 V, 70 C, bcs passives): peak 108.29 mV (100-200, met), drift
3.603 % (row osc3_drift, at most 3: missed), halves from 108.29 to 118.2 mV, 1001.4 Hz; osc1 and osc2
drift 2.49 and 2.08 % (signoff sim, 2026-12-24 11:18-11:31 UTC, commit 730ce33 with an uncommitted
spice/biquad_hq.spice). At fast_hot (1.32 V) the CI run of ed537fc met the row.

**Cause (from the figures, waveforms not yet read).** The amplitude still decays from the release
(130 mV, vpre) to about 108 mV at 4.7 ms: the peak sits 22 mV under vpre where the other crossings
sit within 4 mV, so the limiter's clamps leave the high-Q loop short of its losses and the envelope
has not settled within the 0.5 ms window. The OTA's gain at vag - 250 mV falls to 57.6 dB at this
crossing (notes/ota-swing-fast-hot-low-supply.md) and BQ3's Q is the highest, so its losses are the
largest; the biquad netlist also changed during the run.

**Fix.** Needs the OTA (gain at hot, low supply) or biquad_hq (Cn): not edited here. Could be kept
as a row: osc3_drift with corners = ["fast_hot"] and at = {vdd = 1.08} is exactly this crossing;
cost about 11 CPU minutes (one osc run) a CI run.
