* phasedec: the control nets of one biquad (docs/design.md, "Control nets"), static CMOS.
*
* Inputs: the phases in both polarities, the biquad's mode m1 m0 (F = 00 filter, O = 01 oscillator,
* A = 10 analyzer, R = 11 reset), pre, and the shared analyzer controls dpol, aux, run. t_ outputs
* come in both polarities for transmission gates, n_ outputs in one for NMOS-only switches.
*
* Input timing. The logic changes its outputs at clk rise. p2 falls 20-40 ns after clk rise (its
* early phase p2e falls first, on the clk edge), so a change at clk rise would land while p2 is
* still high. Every input therefore passes a latch that is transparent only while p1 and p2 are
* both low (g = NOR(p1, p2)): a change becomes effective in the gap before p1, as design.md
* requires, and never while a phase is high. "Re" (R as driven) is thus R at the latch output,
* which moves in the gap before p1; Rl is Re latched transparently while p1 is high, so it moves
* at p1 rise. RR = Re & Rl, NR = !Re & !Rl: reset switches release in the gap, capacitors
* reconnect at p1 rise, never both on.
*
* Break before make between static nets. m1, m0 and pre leave their latches through a cross-
* coupled NOR pair (pdec_nol), so the true and complement lines are both low for a gate delay
* while they change. The mode terms are decoded from positive literals only (F = M1b & M0b,
* O = M1b & M0, A = M1 & M0b, Re = M1 & M0; not-A for t_bkp as M1b | M0), so during a change every
* mode term is off before the new one turns on: r1v/r1s on R <-> A, cn2/ug2 and rv2 on F <-> A,
* bk/bkp, rv1/rp1 on a pre change. Pairs gated by p1 against p2 (lin/lax/lvg, fv2/fvg, qv1/qvg,
* nv1/nvg, iv1/ivg, r2v/r2s) are apart by the clock gap, and cn1/ug1 by Re/Rl.
*
* Every gate is minimum size: each output drives 1-3 transmission gates (1-3 fF each) plus wiring.
* Each t_ pair is a gate and an inverter; where the table gives the same condition to two nets
* (fv2 and iv1, fvg and ivg, rv2 and ug2), each net still has its own driver.
* Devices: 320 MOS (latches and break-before-make pairs 86 of them).

* ---- minimum static gates; NMOS 0.15-0.3 um, PMOS twice (hole mobility), L minimum
.subckt pdec_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum width
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; 2x NMOS for a near-symmetric threshold
.ends pdec_inv

.subckt pdec_nand2 y a b vdd vss
xn1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair at 2x: pulls down like the inverter
xn2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair
xp1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel, as the inverter
xp2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel
.ends pdec_nand2

.subckt pdec_nor2 y a b vdd vss
xn1 y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; parallel, minimum
xn2 y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; parallel, minimum
xp1 n1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair at 2x: pulls up like the inverter
xp2 y b n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair
.ends pdec_nor2

* y = !(a & b | c)
.subckt pdec_aoi21 y a b c vdd vss
xn1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair at 2x
xn2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair
xn3 y c vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; single, minimum
xp1 n2 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (a || b) in series with c, 2x
xp2 n2 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (a || b)
xp3 y c n2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; c
.ends pdec_aoi21

* y = !((a | b) & c)
.subckt pdec_oai21 y a b c vdd vss
xn1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; (a || b) in series with c, 2x
xn2 y b n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; (a || b)
xn3 n1 c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; c
xp1 n2 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair at 2x
xp2 y b n2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; series pair
xp3 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; single
.ends pdec_oai21

* y = !(a & b | c & d)
.subckt pdec_aoi22 y a b c d vdd vss
xn1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair at 2x
xn2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair
xn3 y c n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair at 2x
xn4 n2 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; series pair
xp1 n3 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (a || b) in series with (c || d), 2x
xp2 n3 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (a || b)
xp3 y c n3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (c || d)
xp4 y d n3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; (c || d)
.ends pdec_aoi22

* static latch, transparent while g is high (gb low): q follows d, qb = !q
.subckt pdec_latch q qb d g gb vdd vss
xtn d g q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; input switch, minimum: the driver is a kit buffer
xtp d gb q vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; input switch, PMOS side
xin qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; forward inverter, minimum
xip qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; forward inverter
xfn1 q gb f1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback clocked inverter, on while g is low
xfn2 f1 qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum (the input switch overrides it)
xfp1 q g f2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback clocked inverter
xfp2 f2 qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback
.ends pdec_latch

* non-overlapping complements: t = x, f = !x, both low for a gate delay while x changes
.subckt pdec_nol t f x xb vdd vss
x1 t xb f vdd vss pdec_nor2
x2 f x t vdd vss pdec_nor2
.ends pdec_nol

.subckt phasedec vdd vss p1 p1b p2 p2b p1e p1eb p2e p2eb m1 m0 pre dpol aux run n_ug1 t_cn1 t_cn1b
+ t_rv1 t_rv1b t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg
+ t_fvgb t_qv1 t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_xr t_xrb t_bk t_bkb
+ t_bkp t_bkpb n_ug2 t_cn2 t_cn2b t_rv2 t_rv2b n_r2v n_r2s t_iv1 t_iv1b t_ivg t_ivgb
* ---- input latches, transparent in the gaps (p1 and p2 both low)
xg g p1 p2 vdd vss pdec_nor2
xgb gb g vdd vss pdec_inv
xl1 q1 q1b m1 g gb vdd vss pdec_latch
xl0 q0 q0b m0 g gb vdd vss pdec_latch
xlp qp qpb pre g gb vdd vss pdec_latch
xld dd ddb dpol g gb vdd vss pdec_latch
xlx xx xxb aux g gb vdd vss pdec_latch
xlu uu uub run g gb vdd vss pdec_latch
* ---- break-before-make complements of the mode bits and pre
xn1 m1t m1f q1 q1b vdd vss pdec_nol
xn0 m0t m0f q0 q0b vdd vss pdec_nol
xnp pt pf qp qpb vdd vss pdec_nol
* ---- mode terms (positive literals)
xfb nf m1f m0f vdd vss pdec_nand2
xf f nf vdd vss pdec_inv
xreb nre m1t m0t vdd vss pdec_nand2
xre re nre vdd vss pdec_inv
* A and its complement on t_bk / t_bkb; O on t_lim / t_xrb, not-O on t_limb / t_xr
xab t_bkb m1t m0f vdd vss pdec_nand2
xa t_bk t_bkb vdd vss pdec_inv
xob t_limb m1f m0t vdd vss pdec_nand2
xo t_lim t_limb vdd vss pdec_inv
xxrb t_xrb t_limb vdd vss pdec_inv
xxr t_xr t_xrb vdd vss pdec_inv
* t_bkp = not A, as M1b | M0 so that it turns on only after t_bk is off
xbkpb t_bkpb m1f m0t vdd vss pdec_nor2
xbkp t_bkp t_bkpb vdd vss pdec_inv
* ---- reset latched on p1: Rl, RR = Re & Rl, NR = !Re & !Rl
xlr rl rlb re p1 p1b vdd vss pdec_latch
xrr rr nre rlb vdd vss pdec_nor2
xnr nr re rl vdd vss pdec_nor2
* ---- integrator 1 reset and reconnect
* n_ug1 = RR | A & p2e
xug1b ug1b t_bk p2e rr vdd vss pdec_aoi21
xug1 n_ug1 ug1b vdd vss pdec_inv
* t_cn1 = NR & (F | O) | NR & A & p1 = NR & (M1b | p1)
xcn1b t_cn1b m1f p1 nr vdd vss pdec_oai21
xcn1 t_cn1 t_cn1b vdd vss pdec_inv
* t_rv1 = RR & !pre, t_rp1 = RR & pre
xrv1b t_rv1b rr pf vdd vss pdec_nand2
xrv1 t_rv1 t_rv1b vdd vss pdec_inv
xrp1b t_rp1b rr pt vdd vss pdec_nand2
xrp1 t_rp1 t_rp1b vdd vss pdec_inv
* n_r1v = (F | O) & p2e | R, n_r1s = (F | O) & p1e | A
xr1vb r1vb m1f p2e re vdd vss pdec_aoi21
xr1v n_r1v r1vb vdd vss pdec_inv
xr1sb r1sb m1f p1e t_bk vdd vss pdec_aoi21
xr1s n_r1s r1sb vdd vss pdec_inv
* ---- analyzer input phases: S = dpol ? p2 : p1 (l_in on in or aux), T = dpol ? p1 : p2 (on vag)
xsb sb dd p2 ddb p1 vdd vss pdec_aoi22
xs s sb vdd vss pdec_inv
xtb tb dd p1 ddb p2 vdd vss pdec_aoi22
xt t tb vdd vss pdec_inv
* AR = A & run; Ain = AR & !aux; Aax = AR & aux
xarb arb t_bk uu vdd vss pdec_nand2
xar ar arb vdd vss pdec_inv
xain ain arb xx vdd vss pdec_nor2
xaax aax arb xxb vdd vss pdec_nor2
* t_lin = F & p2 | A & run & !aux & S
xlinb t_linb f p2 ain s vdd vss pdec_aoi22
xlin t_lin t_linb vdd vss pdec_inv
* t_lax = A & run & aux & S
xlaxb t_laxb aax s vdd vss pdec_nand2
xlax t_lax t_laxb vdd vss pdec_inv
* t_lvg = F & p1 | O | R | A & !run | A & run & T = (M0 | A & !run) | (F & p1 | AR & T)
xgvgb gvgb t_bk uub m0t vdd vss pdec_aoi21
xq qq f p1 ar t vdd vss pdec_aoi22
xlvg t_lvg gvgb qq vdd vss pdec_nand2
xlvgb t_lvgb t_lvg vdd vss pdec_inv
* ---- feedback, damping, negative-resistor and C21 branches
* t_fv2 = (F | O) & p1, t_fvg = !(F | O) | p2
xfv2b t_fv2b m1f p1 vdd vss pdec_nand2
xfv2 t_fv2 t_fv2b vdd vss pdec_inv
xfvgb t_fvgb m1t p2 vdd vss pdec_nor2
xfvg t_fvg t_fvgb vdd vss pdec_inv
* t_qv1 = F & p1, t_qvg = !F | p2
xqv1b t_qv1b f p1 vdd vss pdec_nand2
xqv1 t_qv1 t_qv1b vdd vss pdec_inv
xqvgb t_qvgb nf p2 vdd vss pdec_nor2
xqvg t_qvg t_qvgb vdd vss pdec_inv
* t_nv1 = O & p2, t_nvg = !O | p1
xnv1b t_nv1b t_lim p2 vdd vss pdec_nand2
xnv1 t_nv1 t_nv1b vdd vss pdec_inv
xnvgb t_nvgb t_limb p1 vdd vss pdec_nor2
xnvg t_nvg t_nvgb vdd vss pdec_inv
* t_iv1 = (F | O) & p1, t_ivg = !(F | O) | p2 (own drivers)
xiv1b t_iv1b m1f p1 vdd vss pdec_nand2
xiv1 t_iv1 t_iv1b vdd vss pdec_inv
xivgb t_ivgb m1t p2 vdd vss pdec_nor2
xivg t_ivg t_ivgb vdd vss pdec_inv
* ---- integrator 2
* t_rv2 = RR | A, n_ug2 = RR | A
xrv2b t_rv2b rr t_bk vdd vss pdec_nor2
xrv2 t_rv2 t_rv2b vdd vss pdec_inv
xug2 n_ug2 t_rv2b vdd vss pdec_inv
* t_cn2 = NR & (F | O)
xcn2b t_cn2b nr m1f vdd vss pdec_nand2
xcn2 t_cn2 t_cn2b vdd vss pdec_inv
* n_r2v = (F | O) & p1e | R | A = M1 | p1e, n_r2s = (F | O) & p2e
xr2vb r2vb m1t p1e vdd vss pdec_nor2
xr2v n_r2v r2vb vdd vss pdec_inv
xr2sb r2sb m1f p2e vdd vss pdec_nand2
xr2s n_r2s r2sb vdd vss pdec_inv
.ends phasedec
