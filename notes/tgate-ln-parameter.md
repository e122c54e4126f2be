# tgate: a parameter named `ln` stops ngspice

Cause: the subcircuit was first written with channel-length parameters `wn wp ln lp`. ngspice
parses `ln` as its natural-logarithm function, so `l={ln}` fails ("Undefined parameter [l]") and
the run ends with a fatal error.

Fix: the lengths are `lnm` and `lpm` (`.subckt tgate a b en enb vdd vss wn=0.3u wp=0.6u lnm=0.13u
lpm=0.13u`). Any instance that sets a length uses those names.
