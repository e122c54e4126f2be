# CA's switch cn1 against the margins of the loops it closes

cn1 (a1 to v1) carries CA's and, in analyzer mode, the bank's charge, and toggles every clock in
analyzer mode, so its width moves the analyzer's own charge a clock as well as the margin. The
table gives the margin in degrees of each loop that cn1 closes against cn1's width, in multiples of
the default tgate (wn=0.3u wp=0.6u), as slow_cold / tt / fast_hot. Runs: scripts/cn1_table.sh
(the stability bench with the width substituted in its own copies of the biquads), 2026-12-23,
slow_cold 23:24-23:28 UTC, tt and fast_hot 23:28-23:33 UTC; CB's switch at 32x, the bank's xbka at
16x and xbks at 4x, every other device as in the netlists.

| loop | 1x | 2x | 3x | 4x |
|---|---|---|---|---|
| BQ1 ana1 (analyzer, CA and bank) | 59.1 / 74.0 / 75.6 | 68.6 / 74.9 / 75.9 | 71.7 / 75.2 / 76.1 | 73.1 / 75.4 / 76.2 |
| BQ2 ana1 | 59.4 / 74.1 / 75.6 | 68.7 / 74.9 / 75.9 | 71.6 / 75.2 / 76.1 | 73.1 / 75.4 / 76.2 |
| BQ3 ana1 | 59.1 / 73.9 / 75.4 | 68.5 / 74.7 / 75.7 | 71.5 / 75.0 / 75.9 | 73.0 / 75.2 / 76.0 |
| BQ1 fil1 (filter, integrating) | 60.6 / 64.4 / 64.7 | 65.8 / 65.1 / 65.2 | 67.7 / 65.6 / 65.6 | 68.7 / 65.9 / 65.9 |
| BQ2 fil1 | 60.7 / 65.0 / 65.4 | 66.4 / 65.8 / 65.9 | 68.4 / 66.2 / 66.2 | 69.4 / 66.6 / 66.6 |
| BQ3 fil1 | 56.6 / 62.5 / 63.0 | 63.2 / 63.4 / 63.5 | 65.5 / 63.9 / 63.9 | 66.7 / 64.3 / 64.2 |
| BQ1 osc1 (oscillator, integrating) | 61.9 / 67.5 / 67.8 | 68.8 / 68.3 / 68.2 | 71.0 / 68.7 / 68.6 | 72.1 / 69.0 / 68.9 |
| BQ2 osc1 | 61.2 / 67.0 / 67.4 | 68.0 / 67.8 / 67.9 | 70.2 / 68.2 / 68.2 | 71.3 / 68.6 / 68.5 |
| BQ3 osc1 | 56.8 / 64.1 / 64.5 | 64.4 / 65.0 / 65.0 | 66.9 / 65.4 / 65.3 | 68.2 / 65.8 / 65.7 |
| BQ1 hfil1 (filter, holding in phi2) | 27.9 / 41.7 / 43.8 | 36.1 / 43.1 / 44.8 | 39.2 / 44.0 / 45.7 | 41.0 / 44.9 / 46.6 |
| BQ2 hfil1 | 28.5 / 42.2 / 44.3 | 36.7 / 43.5 / 45.3 | 39.7 / 44.5 / 46.2 | 41.4 / 45.4 / 47.1 |
| BQ3 hfil1 | 25.9 / 40.1 / 42.1 | 34.5 / 41.5 / 43.2 | 37.6 / 42.5 / 44.1 | 39.4 / 43.4 / 44.9 |
| BQ1 hosc1 (oscillator, holding in phi2) | 61.4 / 71.7 / 73.2 | 67.8 / 72.3 / 73.5 | 69.7 / 72.6 / 73.7 | 70.6 / 72.8 / 73.8 |
| BQ2 hosc1 | 62.1 / 72.1 / 73.6 | 68.2 / 72.7 / 73.9 | 70.1 / 72.9 / 74.0 | 71.0 / 73.1 / 74.2 |
| BQ3 hosc1 | 59.2 / 70.5 / 71.9 | 66.2 / 71.1 / 72.2 | 68.3 / 71.4 / 72.4 | 69.3 / 71.6 / 72.5 |

Reading: the analyzer loop needs 2x at slow_cold (68.5-68.7 deg; 1x gives 59.1-59.4), and BQ3's
filter and oscillator loops need 2x too (63.2, 64.4). Beyond 2x the analyzer gains 3 deg at 3x and
4.5 at 4x, at slow_cold only. No width of cn1 brings hfil1 to 60 deg at any corner: that loop is
limited by the OTA's own margin into its light load (notes/stability-real-networks.md). With
0.2 pF on each OTA output (scratch runs, same note) cn1 at 1x gave 66.4 (BQ1) and 67.1 (BQ3) in the
analyzer loop at slow_cold.
