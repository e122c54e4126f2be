# logic: sdo read 5 ns late, count read as 120 instead of 90

Seen: benches/logic_demo.sp read the count from sdo with `meas tran t WHEN v(clk)=... RISE=n`
followed by `meas tran v FIND v(sdo) AT=$&t`. The bits came out 0111 1000 (120) while the
logic had stored 90 (the same stimulus in Icarus gives 0101 1010, and v(sdo) 100 ns before
each rise gives 90 too).

Cause: `$&t` turns the vector into text with six significant digits. At 4.27 ms that rounds
the time by up to 5 ns, later than the output change (d_cosim delay 1 ns, bridge edge 1 ns,
buffer), so some bits were read after sdo had moved.

Fix: read sdo where clk crosses vdd/2 in one measure,
`meas tran sdo_K FIND v(sdo) WHEN v(clk)=$&vh RISE=K+1`, which interpolates at the crossing
without passing the time through text. Never pass a time through `$&` where nanoseconds matter.
