# Counts near 35-50 sat next to the stall and the count row's floor

## Failure

With integrate and ramp through the one sampling cap the counts follow T.v2 / G.v1 at f0: about 36
in phase 1 and 49 in phase 3 (scripts/bistcount.py), a few counts above the count row's 32, on a
part of sum |sin| whose slope changes fast, and one count is 2-3 % of them. A ratio scales sum |sin|,
not the count: from 36 a 2:1 ramp gives about 80, next to the stall at 64.

## Fix

The sampling cap Cin is split in two (xcin, the ramp's share kr, and xcini, the rest, with their
switches xlin/xlini and xlvgi): the integrate takes both, the ramp only kr·Cin, so Cin is unchanged
in filter mode. kr comes from the whole-sequence equations, the step of 0.01 whose count at tt lies
nearest 96 with both parts at least 2.3 fF: 0.43 for BQ3 (phase 1: 36 to 96), 0.90 for BQ1 (phase 2:
94 at S = 1 to 102; 0.90 is the largest share that leaves the rest a legal cap), 0.59 for BQ2 (phase
3: 49 to 97). Slopes at tt: 0.64 / 0.73 / 0.63 % of count per % of response.

## Cost of the fix

A smaller ramp step makes the analyzer's own step δ a larger share: at tt 8.5 / 5.9 / 7.6 % of the
counts, against 5.2 / 5.2 / 9.0 % before the split (the script's figures), and the analyzer rows
(count shift = |δ/r|(128 + N)/N) grow with it. The ramp and each phase run are longer: phases 1
and 3 about 60 clocks more, phase 2 one period (S = 1) and 8 counts more.
