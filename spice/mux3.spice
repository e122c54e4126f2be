* mux3: the comparator's input mux. cmp_in = v1 of the analyzer A while pa is high (p1 rise to
* p2 rise), v1 of the generator G while pab is high (p2 rise to p1 rise).
*   sel1 sel0 = phase index: 01 phase 1 (G = BQ1, A = BQ3), 10 phase 2 (G = BQ2, A = BQ1),
*               11 phase 3 (G = BQ3, A = BQ2), 00 idle (nothing connected).
* Each input has one transmission gate, on while (pa & it is A) | (pab & it is G):
*   v11: pab & ph1 | pa & ph2,  v12: pab & ph2 | pa & ph3,  v13: pab & ph3 | pa & ph1.
* Break before make: pa and pab come from clkgen's SR latch with a few ns of dead time (both low),
* which is longer than the skew of the AOI22 + inverter that drives each gate.
* The switches are 4x the default tgate: cmp_in carries the StrongARM's input (about 0.3 pF) and
* its kickback, and must settle within the early part of each window; at slow_cold and vag the
* default size is about 250 kOhm, 4x about 45 kOhm (benches/tgate_ron.sp).
* Devices: 46 MOS of its own, 3 tgates (6 MOS) and 12 cparasitic wire loads.
.subckt mux3_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; 2x NMOS
.ends mux3_inv

.subckt mux3_nor2 y a b vdd vss
xn1 y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xn2 y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
xp1 n1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair at 2x
xp2 y b n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair
xwn1 n1 vss cparasitic c=1f ; wiring estimate on a stack node (alone well under 1 fF)
.ends mux3_nor2

* y = !(a & b | c & d)
.subckt mux3_aoi22 y a b c d vdd vss
xn1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair at 2x
xn2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair
xn3 y c n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair at 2x
xn4 n2 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair
xp1 n3 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (a || b) in series with (c || d)
xp2 n3 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (a || b)
xp3 y c n3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (c || d)
xp4 y d n3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (c || d)
xwn1 n1 vss cparasitic c=1f ; wiring estimate on a stack node (alone well under 1 fF)
xwn2 n2 vss cparasitic c=1f ; wiring estimate on a stack node (alone well under 1 fF)
xwn3 n3 vss cparasitic c=1f ; wiring estimate on a stack node (alone well under 1 fF)
.ends mux3_aoi22

.subckt mux3 vdd vss v11 v12 v13 sel1 sel0 pa pab cmp_in
* phase decode: ph1 = !s1 & s0, ph2 = s1 & !s0, ph3 = s1 & s0
xs1b s1b sel1 vdd vss mux3_inv
xs0b s0b sel0 vdd vss mux3_inv
xph1 ph1 sel1 s0b vdd vss mux3_nor2
xph2 ph2 s1b sel0 vdd vss mux3_nor2
xph3 ph3 s1b s0b vdd vss mux3_nor2
* gate drives: enkb = !(pab & Gk | pa & Ak), enk = !enkb
xe1b en1b pab ph1 pa ph2 vdd vss mux3_aoi22
xe1 en1 en1b vdd vss mux3_inv
xe2b en2b pab ph2 pa ph3 vdd vss mux3_aoi22
xe2 en2 en2b vdd vss mux3_inv
xe3b en3b pab ph3 pa ph1 vdd vss mux3_aoi22
xe3 en3 en3b vdd vss mux3_inv
* switches
xt1 v11 cmp_in en1 en1b vdd vss tgate wn=1.2u wp=2.4u
xt2 v12 cmp_in en2 en2b vdd vss tgate wn=1.2u wp=2.4u
xt3 v13 cmp_in en3 en3b vdd vss tgate wn=1.2u wp=2.4u
.ends mux3
