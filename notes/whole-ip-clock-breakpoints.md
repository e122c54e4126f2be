# Whole IP: 'timestep too small' at a rise of the bench's clock source

Seen: the gain and phase benches at tt stopped at 97.75 us, the oscillator bench at 1.127 ms, each
with 'timestep too small' and a step of 1e-19 s ('cause unrecorded', or 'trouble with node
iref_pin'). Both instants are exact rises of the bench's pulse clock (4 us + 12 x 7.8125 us,
2 us + 144 x 7.8125 us). The failure did not move with KLU on or off, rshunt, minbreak, d_cosim's
queue size or itl4 (the same 21,374 iterations each time), and a deck that stopped there ran on past
100 us when only the clock source's delay was moved by 1.3 ns (scratch runs, 2026-12-23 05:40-05:55
UTC). Other changes (maximum step, integration method, abstol) also moved it, by changing where the
steps fall.

Cause: the pulse source's breakpoints. ngspice computes each edge of a pulse train from its delay and
period; at some edges the time it has reached and the breakpoint it computes again differ by a
rounding error, and the step it then asks for is below the minimum step.

Fix: the benches' clock is a 128 kHz sine from 0 to vdd, squared by two kit buffers on a bench
supply of their own (benches/fixture.inc, benches/osc_common.inc): a source without breakpoints,
with real edges from the kit's cells. It is low at t = 0 and rises through vdd/2 at a quarter
period, which the benches take as their first clock rise. The buffers' crowbar current on the
sine's slope is the bench's, not the IP's: they have their own supply, so idd still measures the IP
alone.
