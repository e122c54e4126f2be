* phasedec: the control nets of one biquad (docs/design.md, Control nets), from kit standard cells.
* Every net is one gate of the phases and the decoded mode, and an inverter where a transmission
* gate needs both polarities; nets with equal conditions share a driver (C12 and C21 share fv2/fvg,
* ug2 is rv2, x's reset switch is lim's complement, the bank's park switch is bk's complement). The logic changes m1 m0 pre dpol aux run inside the gap
* before p1 (its clock rises after p2 falls), so every phase-gated net changes only in a gap.
* Rl is R latched while p1 is high: reset switches (ug1, rv1, rp1, ug2, rv2) release when R falls, in
* the gap; the capacitors reconnect (cn1, cn2) when Rl falls, at p1 rise; entering reset, cn opens
* in the gap and ug closes at p1 rise. Never both on.
.subckt phasedec vdd vss p1 p1b p2 p2b p1e p1eb p2e p2eb m1 m0 pre dpol aux run n_ug1 t_cn1 t_cn1b
+ t_rv1 t_rv1b t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg
+ t_fvgb t_qv1 t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b
+ t_rv2 t_rv2b n_r2v n_r2s
* ---- mode decode: F 00, O 01, A 10, R 11
xim1 m1b m1 vdd vss sg13g2_inv_1 ; complement of m1 (F or O)
xim0 m0b m0 vdd vss sg13g2_inv_1 ; complement of m0
xf f m1 m0 vdd vss sg13g2_nor2_1 ; F = filter
xfb fb f vdd vss sg13g2_inv_1 ; not F
xob t_limb m1b m0 vdd vss sg13g2_nand2_1 ; not O: also t_xr (x to vag outside oscillator mode)
xo t_lim t_limb vdd vss sg13g2_inv_1 ; O: limiter gates to the replica; also t_xrb
xab t_bkb m1 m0b vdd vss sg13g2_nand2_1 ; not A: also t_bkp (bank parked)
xa t_bk t_bkb vdd vss sg13g2_inv_1 ; A: analyzer bank in; also t_bkpb
xrb rb m1 m0 vdd vss sg13g2_nand2_1 ; not R
xr r rb vdd vss sg13g2_inv_1 ; R as the logic drives it (changes in the gap)
xrl rl r p1 vdd vss sg13g2_dlhq_1 ; Rl: R latched while p1 is high (changes at p1 rise)
xrrb rrb r rl vdd vss sg13g2_nand2_1 ; not (R and Rl)
xpreb preb pre vdd vss sg13g2_inv_1 ; complement of pre
xrunb runb run vdd vss sg13g2_inv_1 ; complement of run
xdpb dpolb dpol vdd vss sg13g2_inv_1 ; complement of dpol
xauxb auxb aux vdd vss sg13g2_inv_1 ; complement of aux
* ---- integrator 1: unity gain, output connection, reset references
xu1 u1 t_bk p2e vdd vss sg13g2_nand2_1 ; not (A and p2e): the CDS phase
xug1 n_ug1 rrb u1 vdd vss sg13g2_nand2_1 ; ug1 = R.Rl or A.p2e
xc1x c1x t_bk p1 m1b vdd vss sg13g2_a21oi_1 ; not (A.p1 or F or O)
xcn1 t_cn1 rl c1x vdd vss sg13g2_nor2_1 ; cn1 = not Rl and (F or O or A.p1)
xcn1b t_cn1b t_cn1 vdd vss sg13g2_inv_1 ; complement
xrv1 t_rv1 rrb pre vdd vss sg13g2_nor2_1 ; rv1 = R.Rl and not pre
xrv1b t_rv1b t_rv1 vdd vss sg13g2_inv_1 ; complement
xrp1 t_rp1 rrb preb vdd vss sg13g2_nor2_1 ; rp1 = R.Rl and pre
xrp1b t_rp1b t_rp1 vdd vss sg13g2_inv_1 ; complement
* ---- shared right plate r1 (early phases)
xw1 w1 m1b p2e vdd vss sg13g2_nand2_1 ; not ((F or O) and p2e)
xr1v n_r1v w1 rb vdd vss sg13g2_nand2_1 ; r1v = (F or O).p2e or R
xw2 w2 m1b p1e vdd vss sg13g2_nand2_1 ; not ((F or O) and p1e)
xr1s n_r1s w2 t_bkb vdd vss sg13g2_nand2_1 ; r1s = (F or O).p1e or A (CDS: always on s1)
* ---- input branch: in / aux / vag; in the analyzer the source phase follows dpol
xspb spb dpol p2 dpolb p1 vdd vss sg13g2_a22oi_1 ; not the source phase (p2 if dpol, else p1)
xsp sp spb vdd vss sg13g2_inv_1 ; source phase
xsvb svb dpol p1 dpolb p2 vdd vss sg13g2_a22oi_1 ; not the vag phase (p1 if dpol, else p2)
xsv sv svb vdd vss sg13g2_inv_1 ; vag phase
xarb arb t_bk run vdd vss sg13g2_nand2_1 ; not (A and run)
xain ain arb aux vdd vss sg13g2_nor2_1 ; A.run.not aux: integrate from in
xaax aax arb auxb vdd vss sg13g2_nor2_1 ; A.run.aux: ramp from aux
xlinb t_linb f p2 ain sp vdd vss sg13g2_a22oi_1 ; not (F.p2 or integrate.source phase)
xlin t_lin t_linb vdd vss sg13g2_inv_1 ; lin
xlaxb t_laxb aax sp vdd vss sg13g2_nand2_1 ; not (ramp.source phase)
xlax t_lax t_laxb vdd vss sg13g2_inv_1 ; lax
xar ar arb vdd vss sg13g2_inv_1 ; A and run
xy1 y1 f p1 ar sv vdd vss sg13g2_a22oi_1 ; not (F.p1 or A.run.vag phase)
xz z t_bk runb vdd vss sg13g2_nand2_1 ; not (A and not run): the analyzer holding
xlvg t_lvg y1 m0b z vdd vss sg13g2_nand3_1 ; lvg = F.p1 or O or R or A.not run or A.run.vag phase
xlvgb t_lvgb t_lvg vdd vss sg13g2_inv_1 ; complement
* ---- C12 from v2 and C21 from v1 share their conditions: (F or O).p1, else vag
xfv2b t_fv2b m1b p1 vdd vss sg13g2_nand2_1 ; not ((F or O).p1): also t_iv1b
xfv2 t_fv2 t_fv2b vdd vss sg13g2_inv_1 ; fv2 = iv1
xfvgb t_fvgb m1 p2 vdd vss sg13g2_nor2_1 ; not (A or R or p2): also t_ivgb
xfvg t_fvg t_fvgb vdd vss sg13g2_inv_1 ; fvg = ivg
* ---- damping CQ (filter only) and negative resistor Cn (oscillator only)
xqv1b t_qv1b f p1 vdd vss sg13g2_nand2_1 ; not (F.p1)
xqv1 t_qv1 t_qv1b vdd vss sg13g2_inv_1 ; qv1
xqvgb t_qvgb fb p2 vdd vss sg13g2_nor2_1 ; not (not F or p2)
xqvg t_qvg t_qvgb vdd vss sg13g2_inv_1 ; qvg
xnv1b t_nv1b t_lim p2 vdd vss sg13g2_nand2_1 ; not (O.p2)
xnv1 t_nv1 t_nv1b vdd vss sg13g2_inv_1 ; nv1
xnvgb t_nvgb t_limb p1 vdd vss sg13g2_nor2_1 ; not (not O or p1)
xnvg t_nvg t_nvgb vdd vss sg13g2_inv_1 ; nvg
* ---- integrator 2
xrv2 t_rv2 rrb t_bkb vdd vss sg13g2_nand2_1 ; rv2 = ug2 = R.Rl or A
xrv2b t_rv2b t_rv2 vdd vss sg13g2_inv_1 ; complement
xcn2 t_cn2 rl m1 vdd vss sg13g2_nor2_1 ; cn2 = not Rl and (F or O)
xcn2b t_cn2b t_cn2 vdd vss sg13g2_inv_1 ; complement
xr2v n_r2v m1b p1eb vdd vss sg13g2_nand2_1 ; r2v = (F or O).p1e or A or R
xr2s n_r2s m1 p2eb vdd vss sg13g2_nor2_1 ; r2s = (F or O).p2e
.ends phasedec
