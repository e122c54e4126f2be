# Gate current into the analyzer's state

**Seen.** The analyzer held at fast_hot drifted -0.048 / -0.073 / -0.067 mV a clock (BQ1 / BQ2 /
BQ3; CI run of ed537fc, 2026-12-24), which with each biquad's CA and bank is the same current,
10.8 pA, into each s1 island; at tt under 1 pA. That is about half of the drift while A runs
(only in φ1 is the island cut off from OTA1's output), -2 % of r at fast_hot in BQ1.

**Cause.** Operating points of single devices at the island's voltages (scratch, 2026-12-24 10:40
UTC): an lv NMOS that is on, with its gate at vdd over a channel at vcm, passes gate current into
its channel: 6.0 pA at 0.3u x 0.13u at fast_hot, 0.51 pA at tt, 0.04 pA at slow_cold; 1.2 pA at
0.15u. Three such switches are on in analyzer mode with their channels on the island: xr1s (0.3u),
xbks (0.3u) and ug1's dummy (0.15u). The OTA's input pair passes 1.8 pA (tt) to 3.6 pA (fast_hot)
out of its gate as well. Off devices and junctions pass 0.07 pA or less. A thick-oxide NMOS
(sg13_hv_nmos 0.3u x 0.45u) passes under 1 fA but is 3.2 MOhm at slow_cold.

**Fix.** xr1s and xbks at the kit's narrowest NMOS, 0.15u. With the output cap switched out
(notes/analyzer-output-cap.md) the held drift of BQ1 at fast_hot fell from -0.045 to -0.0088 mV a
clock, δ from -0.029 to -0.0145 (scratch, 2026-12-24 11:05-11:08 UTC). The input pair's share is
left: a thinner pair would cost offset.
