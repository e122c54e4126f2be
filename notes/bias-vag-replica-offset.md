# bias: vag 3.4 mV low from the limiter replica's currents

**Seen.** vag - vdd/2 = -3.4 mV at tt, -4.4 mV at fast_hot, with no mismatch drawn.

**Cause.** The PMOS replica draws I0 from the string's vpre tap and the NMOS replica returns I0
into the vneg tap; the string keeps vag_t at exactly vdd/2 only if the two are equal. The first
I0 source and sink (PMOS w=0.3u l=12u, NMOS w=0.3u l=24u) gave 16.8 and 13.7 nA at tt, 22 and 17 nA
at fast_hot; ~1.1 MOhm of the string turned the difference into the shift.

**Fix.** I0 halved and balanced: sink NMOS w=0.3u l=48u, source PMOS w=0.3u l=16u: 6.4-10.2 nA, equal
within 0.8 nA at the three corners; vag - vdd/2 within +-0.3 mV (benches/bias_ref.sp), and 2.0 mV
sigma over 30 mismatch samples at tt.
