# The stored typical counts came from the steady-sine formula

## Failure

The first typical counts (38 / 96 / 49) were the steady-sine formula's: sum |sin| over the count
equal to Q of the biquad under test over the generator's |v1/v2|. The first valid phase runs (CI run
of commit b6ffaa2, tt) read 35 / 86 / 51: phase 2 at -10.4 %, at the edge of its own band at the
typical corner. The formula leaves out the trip's residual, the debounce and the one-clock-late
sign (the ramp starts about three clocks after G's zero crossing, where |sin| is already larger),
the generator's own period, δ and the held drift, the OTAs' finite gain, and T's start-up: BQ3
(phase 2's device under test, Q 1.93, τ = 79 clocks) from rest at S = 0 gives 12 % less integrated
response than in steady state.

## Fix

scripts/bistcount.py runs the charge equations clock by clock over the whole sequence, with the
controller's own steps, and takes G's period and peak, δ, the held drift and the OTA gain from the
benches at each corner (doc/design.md, Typical counts). It writes the typical counts at tt and the
settle length of each phase into rtl/bist_bands.svh; the controller reads S from there (S = 1 in
phase 2, 0 in phases 1 and 3).

Check against the transistors, with the sampling cap whole and S = 0 as that CI run had them:
the script gives 36 / 87 / 49 where the transistors read 35 / 86 / 51, and done at clocks 264 /
317 / 279 from the start where they read 264 / 315 / 281. Phase 2's start-up share: -12.2 % at S = 0,
-1.9 % at S = 1, -0.2 % at S = 2 (phases 1 and 3: +1.4 % and -0.8 % at S = 0).

## Still open

The spread over corners: without δ and the held drift the counts move by at most 1.1 % over the
three corners; with them, fast_hot reads 35-49 % high (δ there is three to four times tt's, and of
the sign that lengthens the ramp). No settle length helps; δ must come down (signoff/pending).

## Check at tt with the split ramp and S

signoff sim phase1..3 at tt (2026-12-24 05:45-06:30 UTC, ten breakpoints after each clock edge):
91 / 100 / 97 against the computed 96 / 102 / 97, integrate from clocks 102 / 230 / 104 against
103 / 231 / 104. A second run with twenty breakpoints 2 ns apart read 92 / 99 / 96. Phase 1's -5 counts (-5.2 %) is the largest difference and is not explained
yet; the G peak at mid-φ1 in the phase runs is 145 mV against the osc bench's 140 mV that the
script takes, which moves δ's share by a few tenths of a count, not five.
