# osc bench post: switching glitches split the periods

Seen: benches/osc_post.py on BQ1 in oscillator mode (scratch run with ideal control nets, tt,
2026-12-23) printed peak_mv = 0.13, freq_hz = 6935 and drift_pct = 6331 for a clean 145 mV, 1015 Hz
oscillation.

Cause: it found the periods from vag crossings of the raw v1 waveform. Near a zero crossing the
switching transients at each phase edge (the OTA's output kicked while charge is transferred) cross
vag several times, so a "period" of a few clocks with a sub-mV half-peak was counted. Two samples a
clock (end of phi1 and of phi2) still crossed twice once, where the two differed by a fraction of a mV
at zero.

Fix: v1 is read once a clock, settled at the end of phi2 (7.7 us after each clock rise), as the SC
circuit defines it; the complete half-cycles (vag crossing to the next), their half-peaks, the drift
between consecutive half-peaks of one side and the frequency come from that sequence. The clamp
charge and the feed still use the full waveform (averaged over a clock, integrated over a half).
tests/test_osc_post.py covers known peak, drift, frequency, charges and release sign.
