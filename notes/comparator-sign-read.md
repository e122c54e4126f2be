# comparator: the logic read the sign latch while it was open

Cause (first cut, capture latches inside the comparator): the logic, clocked by lclk = clk & !p2,
read sgn when p2 fell, while the sign latch (transparent while cmpclk & pab) was open and the
StrongARM might still be resolving the new G sample: this clock's sign or the last one, by input
and corner.

Fix then: a second kit latch, transparent while pa, held the previous clock's G decision.
Now: the capture latches have moved into the logic, which samples the SR latch's q at p2 rise
(A's decision) and at p1 rise (G's): the comparator has no latch of its own to read wrongly. Its
SR latch holds q through the StrongARM's reset, which starts at those same edges (cmpclk falls
with p2e or p1e rising).
