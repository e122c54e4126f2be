# Crossing: the OTA loops' phase margin with slow MOS and typical or fast capacitors

**Seen.** Row ota_pm (at least 60 deg) at the crossings of `make crossings` (doc/crossings.md):
58.91 deg at crossing 1 (ss, 1.08 V, 0 C, typical passives), BQ3's first OTA holding its state in
filter mode (bq3_hfil1; bq1_hfil1 60.97, bq2_hfil1 61.59), on commit 730ce33 with spice/ota.spice
as committed (0.15 pF output compensation); signoff sim, 2026-12-24 11:04-11:18 UTC. The CI run of
ed537fc gave 60.31 deg at slow_cold (ss, 1.08 V, 0 C, slow passives) on the same loop.
Crossings 3 (ss, fast passives) and 4 (ff 1.32 V 70 C, slow passives) gave 52.61 and 54.89 deg
(bq3_cds1, the analyzer's unity-gain loop), but were run (11:31-11:56 UTC) with an uncommitted
spice/ota.spice from which the output compensation capacitor had been removed: they judge another
OTA and are not this case's figures.

**Cause.** The compensation is a cap_cmim from the output to vss, and the holding loop has almost
nothing else on the output; the kit's cap corner moves every MIM by 10% together, while the OTA's
folding-node pole (MOS capacitance) does not move with it. slow_cold pairs the slow MOS with the
largest MIM (wcs), the one combination that keeps the crossover lowest: with typical MIMs the same
loop loses 1.4 deg and falls under 60. With fast MIMs (bcs) it would lose more; not run on the
committed OTA.

**Fix.** In the OTA (not mended here): a compensation that does not rest on the cap corner alone,
or the higher folding-node pole that notes/ota-compensation.md names as the lasting fix. Then
stability at crossings 1 and 3 again.

**Kept as.** Not a row: a row can name only the configuration's corners and an `at` of vdd, temp or
a parameter, and the cap corner is a kit library section. Listed for signoff/pending.
