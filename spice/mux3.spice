* mux3: the comparator's input mux, three transmission gates onto cmp_in.
* Each enable pair comes from the logic through one kit inverter per net; the logic turns A's
* channel on from p1 rise to p2 rise and G's from p2 rise to p1 rise, both changing at one instant
* (doc/design.md, Comparator path). Break before make rests on the inverters' own timing: an
* overlap of some 100 ps between two channels moves under 0.1 fC between two v1 nodes.
* Size: about 45 kOhm at vag and slow_cold (the conductance of a 4x default tgate), drawn twice as
* long and twice as wide. Settling cmp_in after a channel change needs far less (3.9 us for about
* 130 fF); the size is set by the comparator's kickback (spice/comparator.spice): the input pair's
* channel charge comes through this switch within the decision, and the comparator's inn passes a
* copy of it. With the default switch a 1 mV decision took 9.6 ns at slow_cold, with 4x 6.6 ns;
* the double length halves the two switches' relative mismatch, which turns the common kick into
* a differential one (offset sigma 1.96 mV at 0.13u, 1.16 mV at 0.26u; 8 samples, scratch runs of
* benches/comp_offset.sp). Larger would add junction capacitance to cmp_in, whose charge each
* channel change dumps into the v1 node switched in, and channel charge injected at each change.
* Devices: 3 tgates (6 MOS).
.subckt mux3 vdd vss v11 v12 v13 en1 en1b en2 en2b en3 en3b cmp_in
xt1 v11 cmp_in en1 en1b vdd vss tgate wn=2.4u wp=4.8u lnm=0.26u lpm=0.26u ; BQ1.v1 onto cmp_in; sized in the header
xt2 v12 cmp_in en2 en2b vdd vss tgate wn=2.4u wp=4.8u lnm=0.26u lpm=0.26u ; BQ2.v1 onto cmp_in; as xt1
xt3 v13 cmp_in en3 en3b vdd vss tgate wn=2.4u wp=4.8u lnm=0.26u lpm=0.26u ; BQ3.v1 onto cmp_in; as xt1
.ends mux3
