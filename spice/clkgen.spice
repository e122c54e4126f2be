* clkgen: non-overlapping two-phase clock with early phases, comparator clock and A window.
*
* From clk (128 kHz, 50 %, through a kit buffer):
*   p1  = clk-high phase, p2 = clk-low phase, with a gap at both ends (p1 fall to p2 rise and
*         p2 fall to p1 rise), >= 60 ns at fast_hot and about 100-250 ns at tt;
*   p1e, p2e rise with p1, p2 and fall about 20-40 ns before them (bottom-plate sampling);
*   cmpclk = NOR(p1e, p2e): high from the fall of an early phase to the rise of the other phase;
*   pa = the A window, high from p1 rise to p2 rise (SR latch set by p1, reset by p2); pab is its
*        complement, and pa and pab are never high together (the mux breaks before it makes).
* Every output also comes in the polarity the switches need (p1b ... p2eb).
*
* Structure. A cross-coupled NOR pair makes the raw phases e1 = NOR(clkb, g2), e2 = NOR(clk, g1);
* ek drives the early phase through two inverters. The late phase pk is ek whose falling edge is
* delayed by an "early" delay element; gk is pk whose falling edge is delayed again by a "gap"
* delay element, and gk holds the other raw phase off: the gap is measured from the buffered late
* output, so the output buffers are inside it. A delay element is an inverter with a weak long
* PMOS pull-up charging a MIM cap (slow rise, fast fall) followed by a starved long-channel
* inverter that limits the crowbar current while its input ramps. MIM caps are used for the
* delays because they move only +-10 % with the cap corner.
* cmpclk is taken from the raw phases (NOR(e1, e2)), so it falls a few gates before p1/p2 rise and
* before pa/pab move: the capture-latch gates cmpclk & pa and cmpclk & pab (in the comparator)
* cannot open on the wrong decision. The SR latch's NOR gates rise slowly (long series PMOS), which
* gives pa and pab a few ns of dead time.
*
* Devices: 82 MOS, 4 cap_cmim and 5 cparasitic wire loads. Gates are minimum width (0.15 um) except the output drivers,
* which see 3 phase decoders, the mux and the comparator plus wiring (about 30-50 fF).
.subckt clkgen vdd vss clk p1 p1b p2 p2b p1e p1eb p2e p2eb cmpclk pa pab
* --- clk inverter
xclkbn clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: drives one NOR input
xclkbp clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; 2x for a symmetric edge
* --- raw phase 1: e1 = NOR(clkb, g2), high while clk is high and phase 2 (with its gap) is over
xe1n1 e1 clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: loads are a few gates
xe1n2 e1 g2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xe1p1 e1x g2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; series pair, 2x for a rise of a few hundred ps
xe1p2 e1 clkb e1x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; series pair
* --- raw phase 2: e2 = NOR(clk, g1)
xe2n1 e2 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xe2n2 e2 g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xe2p1 e2x g1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; series pair, 2x
xe2p2 e2 clk e2x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; series pair
* --- early phases: two inverters from the raw phase
xp1ebn p1eb e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver, about 30-50 fF load
xp1ebp p1eb e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver, 2x the NMOS
xp1en p1e p1eb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver
xp1ep p1e p1eb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
xp2ebn p2eb e2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver
xp2ebp p2eb e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
xp2en p2e p2eb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver
xp2ep p2e p2eb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
* --- early delay, phase 1: a1 rises slowly after e1 falls; b1 = e1 with its fall delayed
xa1p a1 e1 vdd vdd sg13_lv_pmos w=0.15u l=8.5u ng=1 ; weak pull-up: its current into ca1 sets the 20-40 ns early delay
xa1n a1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fast discharge: the late phase rises with the early one
xca1 a1 vss cap_cmim w=3.65u l=3.65u ; 20 fF timing cap
xb1p b1s a1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; starved: limits the crowbar current while a1 ramps
xb1n b1s a1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; starved
xb1hn b1h b1s vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; sharpener: gain on the slow edge, long to bound its crowbar current
xb1hp b1h b1s vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; sharpener
xb1rn b1 b1h vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; restores the polarity with a fast edge for the drivers
xb1rp b1 b1h vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; restores the polarity
xp1bn p1b b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver
xp1bp p1b b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
xp1n p1 p1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver
xp1p p1 p1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
* --- early delay, phase 2
xa2p a2 e2 vdd vdd sg13_lv_pmos w=0.15u l=8.5u ng=1 ; weak pull-up, as phase 1
xa2n a2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fast discharge
xca2 a2 vss cap_cmim w=3.65u l=3.65u ; 20 fF timing cap
xb2p b2s a2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; starved
xb2n b2s a2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; starved
xb2hn b2h b2s vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; sharpener: gain on the slow edge, long to bound its crowbar current
xb2hp b2h b2s vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; sharpener
xb2rn b2 b2h vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; restores the polarity with a fast edge for the drivers
xb2rp b2 b2h vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; restores the polarity
xp2bn p2b b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver
xp2bp p2b b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
xp2n p2 p2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver
xp2p p2 p2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
* --- gap delay, phase 1: g1 = p1 with its fall delayed; holds e2 low through the gap
xag1p ag1 p1 vdd vdd sg13_lv_pmos w=0.15u l=24u ng=1 ; weak pull-up: its current into cg1 sets the gap; one device (a series stack's inner nodes were kicked 0.7 V above vdd by its gate)
xag1n ag1 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fast discharge
xcg1 ag1 vss cap_cmim w=5.8u l=5.8u ; 50 fF timing cap
xg1p g1s ag1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; starved
xg1n g1s ag1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; starved
xg1hn g1h g1s vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; sharpener, as the early delay's
xg1hp g1h g1s vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; sharpener
xg1rn g1 g1h vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; restores the polarity: a fast edge into the NOR
xg1rp g1 g1h vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; restores the polarity
* --- gap delay, phase 2
xag2p ag2 p2 vdd vdd sg13_lv_pmos w=0.15u l=24u ng=1 ; weak pull-up, as phase 1
xag2n ag2 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; fast discharge
xcg2 ag2 vss cap_cmim w=5.8u l=5.8u ; 50 fF timing cap
xg2p g2s ag2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ; starved
xg2n g2s ag2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ; starved
xg2hn g2h g2s vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; sharpener, as the early delay's
xg2hp g2h g2s vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; sharpener
xg2rn g2 g2h vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; restores the polarity: a fast edge into the NOR
xg2rp g2 g2h vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; restores the polarity
* --- comparator clock: NOR of the raw phases, two inverters to the output
xcnn1 cn e1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xcnn2 cn e2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xcnp1 cnx e1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; series pair
xcnp2 cn e2 cnx vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; series pair
xcmbn cmb cn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xcmbp cmb cn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; 2x
xcmn cmpclk cmb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver: comparator clock gate (about 10 fF)
xcmp cmpclk cmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
* --- A window: sa = NOR(p2, sab), sab = NOR(p1, sa); slow rises give the dead time
xsan1 sa p2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: fast fall
xsan2 sa sab vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xsap1 sax sab vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; long series pair: slow rise, a few ns of dead time
xsap2 sa p2 sax vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; long series pair
xsbn1 sab p1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: fast fall
xsbn2 sab sa vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xsbp1 sbx sa vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; long series pair: slow rise
xsbp2 sab p1 sbx vdd sg13_lv_pmos w=0.15u l=1u ng=1 ; long series pair
xpaxn pax sa vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; buffer: isolates the latch from the wiring
xpaxp pax sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; buffer
xpan pa pax vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver: mux and comparator, about 10-20 fF
xpap pa pax vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
xpbxn pbx sab vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; buffer
xpbxp pbx sab vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; buffer
xpbn pab pbx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; output driver
xpbp pab pbx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output driver
* --- wiring estimates on the series-stack nodes (kit wire load). Alone such a node holds well
* under 1 fF, is kicked past the rails by its gates and stalled ngspice's time step.
xwe1x e1x vss cparasitic c=1f ; wiring estimate on a stack node
xwe2x e2x vss cparasitic c=1f ; wiring estimate on a stack node
xwcnx cnx vss cparasitic c=1f ; wiring estimate on a stack node
xwsax sax vss cparasitic c=1f ; wiring estimate on a stack node
xwsbx sbx vss cparasitic c=1f ; wiring estimate on a stack node
.ends clkgen
