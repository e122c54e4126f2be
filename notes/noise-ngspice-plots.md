# noise bench: results lost between .noise runs, nested node names

Cause: each `noise` command makes plots of its own, and vectors made with `let` in one plot are
not seen from the next (the second kT/C run failed with 'vector kt is not available'); per-device
totals have dotted names that `let` cannot read. A top-level element on the node xbq3.xbq.s1 made
a new node: ngspice names the inner nodes of biquad_hq's biquad_lq instance xbq3.s1, not
xbq3.xbq.s1, and the operating point found xbq3.xbq.s2 singular.

Fix: each run's onoise_total goes into a variable (`set n11 = "$&onoise_total"`) and the formula is
worked in the operating point's plot (op1) at the end; the DC paths of BQ3 use xbq3.s1, xbq3.a1,
xbq3.s2, xbq3.a2 (the singular-node warning is gone).
