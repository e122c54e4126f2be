# comparator: the latch devices set the offset, not the input pair

Cause: with the input pair at 10 um2 (1.0 mV sigma) and latch devices of 0.5-1 um2, the whole
comparator read 2.2 mV sigma over 20 samples (ideal sources). Mismatch on one group at a time
(scratch runs, 8 samples each): input pair 1.3 mV, latch PMOS 1.0, latch NMOS 3.3, output and
drain resets 0.7. In the PMOS-input StrongARM the NMOS cross pair conducts as soon as outp and
outn rise, against the input pair's current, so its offset reaches the input divided by only
about 2.5; the 0.13u resets let go at instants that their Vt mismatch moves.

Fix: latch NMOS 4u/1u, latch PMOS 4u/0.5u, resets 0.3u long, and no resets on dp and dn (they
fall through the latch PMOS): 0.89 mV over 8 samples with the mux in place, 1.54 mV over 30 samples
in benches/comp_offset.sp at tt (2026-12-23).
