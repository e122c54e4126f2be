# noise: the estimate misses the 400 uV stretch row

Seen (benches/noise.sp, 2026-12-23): vn_out 565 uV rms at tt, 633 at slow_cold, 574 at fast_hot.
Sampling-phase kT/C is 207-256 uV of it; the transfer-phase part is 514-598 uV: the summing nodes
carry 600-790 uV rms in the frozen transfer states, most of it between 1 and 30 MHz (OTA and
reference noise within the OTA loop's bandwidth; 50 uV below 1 kHz). Integrator 1 of each biquad
dominates (240, 296, 372 uV at tt for BQ1, BQ2, BQ3: BQ3's Q of 1.93 peaks its share).

Cause (estimate): the OTAs' wideband noise sampled at the end of each transfer phase, on 25 fF
unit branches. The estimate is pessimistic where the reference noise is correlated between the
sampling and the transfer phase (counted in full) and where flicker is folded as white.

Not fixed: the means are the OTA's noise bandwidth (a load or compensation that narrows the loop
to what 0.1% settling in 3.5 us needs), its noise excess (sink gm against input gm), or larger unit
capacitors; each is the OTA's or the biquad's design.
