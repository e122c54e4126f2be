# ota: NMOS sinks in triode with the first cascode-gate diodes

**Seen.** With the cascode-gate diodes first tried (w=0.5u l=10u at 50 nA for both vcn and vcp) the
OTA's NMOS sinks sat at Vds = 0.066-0.097 V and its PMOS mirror at Vsd ~0.12 V over the corners:
below ~4 Ut, so the sinks' output resistance collapsed.

**Cause.** In weak inversion a diode only ln(density ratio) * n * Ut above the cascode's Vgs gives
~45 mV per factor 4 in density; the diodes were not dense enough.

**Fix.** Much denser diodes (vcn: NMOS w=0.5u l=25u; vcp: PMOS w=0.5u l=15u, ~50-80 nA), found by a
sweep at the three corners: sink Vds 0.15-0.18 V, mirror Vsd ~0.18 V, which leaves the output range
vag -/+ 250 mV at 1.08 V, 0 C with >= 62 dB gain at its ends.
