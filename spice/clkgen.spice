* clkgen: two non-overlapping phases, early phases and the comparator clock, from clk
.subckt clkgen vdd vss clk p1 p2 p1e p2e cmpclk
* --- clkb: drives the lead delay's resistor and p1e's gate
xcbn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 2x: on-resistance (a few kOhm) small against the 25 kOhm of r1
xcbp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; 2x the NMOS for a symmetric edge
* --- lead delay: x1 follows clkb through r1 c1; the Schmitt trigger s1 gives d1 = clk delayed
xr1 clkb x1 vss rppd w=0.5u l=48u ; 25 kOhm: with c1, RC 2.5 ns; with the Schmitt output's 40 fF, lead 4.0 ns at fast_hot
xc1 x1 vss cap_cmim w=8.2u l=8.2u ; 100 fF timing cap: MIM moves +-10 % over corners; 100 fF keeps r1 short and the switched charge (31 nA for both caps) small
xs1p1 s1p x1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; Schmitt input stack; sets the falling threshold with s1p3
xs1p2 d1 x1 s1p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; Schmitt input stack
xs1p3 vss d1 s1p vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ; feedback, long: falling threshold 0.41 VDD (tt); a narrow hysteresis, so that large time steps cannot trip it early (notes/clkgen-schmitt-early-trip.md)
xs1n1 s1n x1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; Schmitt input stack; sets the rising threshold with s1n3
xs1n2 d1 x1 s1n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; Schmitt input stack
xs1n3 vdd d1 s1n vss sg13_lv_nmos w=0.15u l=0.6u ng=1 ; feedback, long: rising threshold 0.61 VDD (tt)
xcs1 d1 vss cap_cmim w=5.16u l=5.16u ; 40 fF on the Schmitt output: at its trip point the loop's gain is unbounded, and the solver's iterates ran to hundreds of volts at the ns steps taken on the ramp (PSP has no limiting); 40 fF keeps C/h above the loop's negative conductance at those steps, where 20 fF still let d2 run to -6,500 V (notes/clkgen-schmitt-newton.md); the added delay is taken back in r1 and r2
xcs1n s1n vss cap_cmim w=2.58u l=2.58u ; 10 fF on the Schmitt's NMOS stack node, for the same reason
xcs1p s1p vss cap_cmim w=2.58u l=2.58u ; 10 fF on the Schmitt's PMOS stack node, for the same reason
* --- d1b: complement of d1; drives the gap delay's resistor
xd1bn d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 2x: on-resistance small against r2
xd1bp d1b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; 2x the NMOS
* --- gap delay: x2 follows d1b through r2 c2; the Schmitt trigger s2 gives d2 = clk delayed by lead + gap
xr2 d1b x2 vss rppd w=0.5u l=102u ; 53 kOhm: with c2, RC 5.3 ns; gap 6.6 ns at fast_hot
xc2 x2 vss cap_cmim w=8.2u l=8.2u ; 100 fF timing cap
xs2p1 s2p x2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; as s1
xs2p2 d2 x2 s2p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; as s1
xs2p3 vss d2 s2p vdd sg13_lv_pmos w=0.3u l=0.6u ng=1 ; as s1
xs2n1 s2n x2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as s1
xs2n2 d2 x2 s2n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as s1
xs2n3 vdd d2 s2n vss sg13_lv_nmos w=0.15u l=0.6u ng=1 ; as s1
xcs2 d2 vss cap_cmim w=5.16u l=5.16u ; 40 fF, as xcs1
xcs2n s2n vss cap_cmim w=2.58u l=2.58u ; 10 fF, as xcs1n
xcs2p s2p vss cap_cmim w=2.58u l=2.58u ; 10 fF, as xcs1p
* --- d2b: complement of d2
xd2bn d2b d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: drives two gates
xd2bp d2b d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; 2x the NMOS
* --- p1 = NOR(d1b, d2b)
xp1n1 p1 d1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: load about 15 fF
xp1n2 p1 d2b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xp1p1 p1x d1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, 4x: rise comparable to the fall
xp1p2 p1 d2b p1x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair
* --- p2 = NOR(d1, d2)
xp2n1 p2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as p1
xp2n2 p2 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as p1
xp2p1 p2x d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as p1
xp2p2 p2 d2 p2x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as p1
* --- p1e = NOR(clkb, d2b)
xe1n1 p1e clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as p1
xe1n2 p1e d2b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as p1
xe1p1 e1x clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as p1
xe1p2 p1e d2b e1x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as p1: rises with p1 (same input, same gate)
* --- p2e = NOR(clk, d2)
xe2n1 p2e clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as p1
xe2n2 p2e d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as p1
xe2p1 e2x clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as p1
xe2p2 p2e d2 e2x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as p1: rises with p2
* --- cmpclk = NOR(p1, p2e): rises at p1's fall, a lead after p1e's, so that CA's switch (opened at
* p1e's fall through the decode) opens before the mux lets go of A.v1 (doc/design.md, Comparator path)
xcmn1 cmpclk p1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum: one NAND input and about 10 fF
xcmn2 cmpclk p2e vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xcmp1 cmx p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair, 4x
xcmp2 cmpclk p2e cmx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair
* --- wire loads on the inner nodes of the series PMOS pairs. With both devices off such a node is
* joined only by off devices (PSP adds no gmin) and its junctions, well under 1 fF; without these
* loads KLU runs at fast_hot stopped at a gap edge (notes/clkgen-timestep-stall.md)
xwp1x p1x vss cparasitic c=1f ; wiring estimate on a stack node
xwp2x p2x vss cparasitic c=1f ; as xwp1x
xwe1x e1x vss cparasitic c=1f ; as xwp1x
xwe2x e2x vss cparasitic c=1f ; as xwp1x
xwcmx cmx vss cparasitic c=1f ; as xwp1x
* --- wire loads on the inner nets between stages (each drives a resistor or two gates a few um away)
xwclkb clkb vss cparasitic c=5f ; wiring estimate
xwd1b d1b vss cparasitic c=5f ; wiring estimate
xwd2b d2b vss cparasitic c=5f ; wiring estimate
* --- wire loads on the delays' nodes (the timing caps and the Schmitt triggers' caps are design caps;
* these stand for the routing that joins each node's devices)
xwx1 x1 vss cparasitic c=2f ; r1's end to c1 and the four input gates of s1, ~15 um
xwx2 x2 vss cparasitic c=2f ; r2's end to c2 and the four input gates of s2, ~15 um
xwd1 d1 vss cparasitic c=3f ; s1's output to its feedback gates, d1b's inverter and p2's NOR, ~25 um
xwd2 d2 vss cparasitic c=3f ; s2's output to its feedback gates, d2b, p2's and p2e's gates, ~25 um
xws1n s1n vss cparasitic c=1f ; Schmitt stack joint, ~8 um
xws1p s1p vss cparasitic c=1f ; as xws1n
xws2n s2n vss cparasitic c=1f ; as xws1n
xws2p s2p vss cparasitic c=1f ; as xws1n
* The outputs' runs to the logic's input pins and to the comparator are nets between blocks: their
* wire loads (10 fF each) sit at the parent level, and a bench of this block adds the same.
.ends clkgen
