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
* Hold: each channel opens while cmpclk is high, so the comparator decides on the sample that
* cmp_in holds (its 100 fF cap and wiring) and its kickback stays off the biquads' v1 nodes. With
* the channel closed through the decision, the kick (10-40 fC) reached the analyzer's v1 before its
* OTA could absorb it, and CDS froze a tenth of it into A's state at every clock: A drifted 6 mV a
* clock whatever its input, and the threshold decisions read the kicked level
* (notes/analyzer-comparator-kickback.md). Each tgate's pair is g = en & !cmpclk and gb = !g, from
* one kit NOR2 (en's complement, cmpclk) and one kit NAND2 (en, !cmpclk); the comparator delays its
* own clock by four inverters, so the channels open before its tail does.
* Devices: 3 tgates (6 MOS), 3 kit NOR2, 3 kit NAND2, 1 kit inverter.
.subckt mux3 vdd vss v11 v12 v13 en1 en1b en2 en2b en3 en3b cmpclk cmp_in
xick ckn cmpclk vdd vss sg13g2_inv_1 ; !cmpclk for the three NAND2s
xg1 g1 en1b cmpclk vdd vss sg13g2_nor2_1 ; g1 = en1 & !cmpclk
xh1 g1b en1 ckn vdd vss sg13g2_nand2_1 ; g1b = !(en1 & !cmpclk)
xg2 g2 en2b cmpclk vdd vss sg13g2_nor2_1 ; as channel 1
xh2 g2b en2 ckn vdd vss sg13g2_nand2_1 ; as channel 1
xg3 g3 en3b cmpclk vdd vss sg13g2_nor2_1 ; as channel 1
xh3 g3b en3 ckn vdd vss sg13g2_nand2_1 ; as channel 1
xt1 v11 cmp_in g1 g1b vdd vss tgate wn=2.4u wp=4.8u lnm=0.26u lpm=0.26u ; BQ1.v1 onto cmp_in; sized in the header
xt2 v12 cmp_in g2 g2b vdd vss tgate wn=2.4u wp=4.8u lnm=0.26u lpm=0.26u ; BQ2.v1 onto cmp_in; as xt1
xt3 v13 cmp_in g3 g3b vdd vss tgate wn=2.4u wp=4.8u lnm=0.26u lpm=0.26u ; BQ3.v1 onto cmp_in; as xt1
* wiring estimates on the local gate nets (a few um each and the tgates' gates); 5 fF, as on the
* clock generator's and the comparator's small logic nodes: with 2 fF the iterates at a cmpclk edge ran
* away to -6 V at ckn (comp_offset at tt, one sample of 30; notes/clkgen-schmitt-newton.md)
xwck ckn vss cparasitic c=5f ; wiring estimate: a few um and the gates it drives
xwg1 g1 vss cparasitic c=5f ; wiring estimate: a few um and the gates it drives
xwg1b g1b vss cparasitic c=5f ; wiring estimate: a few um and the gates it drives
xwg2 g2 vss cparasitic c=5f ; wiring estimate: a few um and the gates it drives
xwg2b g2b vss cparasitic c=5f ; wiring estimate: a few um and the gates it drives
xwg3 g3 vss cparasitic c=5f ; wiring estimate: a few um and the gates it drives
xwg3b g3b vss cparasitic c=5f ; wiring estimate: a few um and the gates it drives
.ends mux3
