# Whole IP: every test phase ran at about 1,000 time points a clock

Seen: the phase benches at tt took 80 CPU s a simulated clock from the start of the test phase on
(1,000-1,150 accepted points a clock against 140 in filter mode), with steps that grew to 16-32 ns
and were cut back to 4 ns by truncation-error rejections all through the clock; one run took 30
minutes for 21 clocks and then stopped with 'timestep too small'. Raising itl4 changed nothing (the
rejections were not Newton failures); tying the comparator and the mux off, or the generator's
precharge to vag instead of vpre, or keeping the biquads in filter mode through the reset step
(scratch runs of the phase-1 deck to 110 us, a debug build of the logic) changed nothing either.

Cause: the bench's input pin. In test mode the input disconnect opens, and the pin is then a node of
the bench's 10 kohm kit resistor alone: the resistor model's own small capacitance against its
conductance makes a time constant of well under a nanosecond, which bounds the step wherever the
node moves at all.

Fix: the fixture gives the input pin its pin and pad capacitance, 1 pF of cap_cmim, as it already
did for the iref pin (benches/fixture.inc). The same scratch deck then took 59 points in the part of
the first test clock that had taken 660-700, and 97 CPU s to 110 us instead of 178.
