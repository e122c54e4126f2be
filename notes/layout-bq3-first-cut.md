# BQ3 layout, first cut: the failures met while drawing it

All runs on 2026-12-24; `signoff extract` and `signoff run --only drc` on layout/biquad_hq.tcl.

- **LVS, a short between capacitor nets and row nets** (about 11:05 UTC). The array stood beside the
  rows at the same heights. Its Metal3 tracks ran left to their spines and the rows' tracks ran right,
  so at equal heights they overlapped in the band between. Fix: the array hangs below the rows' lowest
  track, so no array track shares a height with a row track.
- **LVS, Cn's top plate open** (11:07 UTC). The generator's top-plate contact region is inset 0.2 um
  from the MIM, and Magic cuts Vmim 0.36 um inside that region. A 1.2 x 1.17 um Cn has no room for a
  cut. Fix: for plates under 1.54 um the contact region is the whole MIM (cap_surround 0).
- **LVS, capacitor sizes** (11:08 UTC). The schematic had one cap_cmim per capacitor and the layout
  has units; signoff compares area and perimeter after merging parallel units. Fix: CA, CB, Cbk and
  Cx in spice/biquad_hq.spice written as m = 17, 24, 34 and 18 units of C/m. The values are
  unchanged, and tests pass.
- **DRC M1.d, M3.d, TM1.a** (11:20 UTC): 72 + 21 + 144 markers.
  - M1.d: the generator's Metal1 at a 0.3 um device's contact is under 0.09 um2. Fix: each contact
    column's Metal1 is lengthened downwards.
  - M3.d: a track with a single stub was only a via's size. Fix: tracks are at least 1 um long.
  - TM1.a: the TopMetal1 strip met the plate's own TopMetal1 with a 25 nm jog. Fix: the strip is
    centred under the plate.
  Then DRC passed.
- **osc3 does not run on the extracted cell** (11:11 UTC, build/runs/layout-osc3-tt-1). ngspice
  reported 'Mismatch: 0 formal but 2 actual params'. benches/osc3.sp passes cn= and cx= to biquad_hq,
  and a drawn cell takes no parameters. Not fixed here, because the bench is not this layout's file.
  In a scratch copy with those two parameters removed (their values are the defaults), osc3 at tt on
  the extracted first cut gave peak 187.59 mV (run 11:12-11:26 UTC). That first cut was drawn for the
  netlist before the switched compensation.
- **LVS after the netlist changed** (14:40 UTC). OTA1's compensation moved into the biquad (xcc1 to
  c1, with xcs1 and xcs1u), and xug1, xr1s and xbks were resized. The script was updated to match.
  LVS and DRC then passed again (14:44 UTC).

- **osc3 on the extraction: f0 23 % high** (signoff sim layout/biquad_hq.toml osc3 --corner tt,
  2026-12-24 14:48-15:06 UTC): 1231 Hz against the schematic's 1002.7 Hz, peak 188.89 mV, drift
  6.7 %. The oscillator's frequency is set by the branch-to-integrating cap ratios (C12/CA, C21/CB),
  so the drawn units or their wiring strays do not hold those ratios. Cause not read yet (compare the
  extracted caps of CA, CB, C12 and C21 and the strays on s1, s2, r1 and r2 with the schematic). Open.
