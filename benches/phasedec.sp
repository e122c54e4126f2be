phasedec: the control-net table and the never-together pairs, with clkgen
* clkgen and one phasedec, clk through a kit buffer; the decoder's inputs change 0.5 ns after clk
* rise through kit buffers, as the logic drives them (p2 is then still high). Every mode in turn,
* with the R->F and R->A transitions, the analyzer's dpol/aux/run combinations, A<->F, O<->R and
* a pre change during reset. Each t_ pair is loaded by two default tgates and 5 fF of wiring
* (cparasitic), each n_ net by two NMOS switches and the same wiring. The load switches sit
* between two sources 20 mV apart (a switch with both ends on one node, or a MIM cap floating
* behind an off switch, stalled ngspice's time step here).
*
* Figures:
*   table_errors    outputs (both polarities) that differ from docs/design.md's table, sampled
*                   in the middle of p1 and of p2 of every clock after the first (46 outputs x 2
*                   samples x 23 clocks)
*   pair_overlap_ns over the pairs listed in design.md (lin/lax/lvg, fv2/fvg, qv1/qvg, nv1/nvg,
*                   iv1/ivg, r1v/r1s, r2v/r2s, cn1/ug1, cn2/ug2), the largest total time both
*                   switches are more than half on (NMOS gate above VDD/2 or PMOS gate below);
*                   the total bounds the longest single overlap
*   pair_overlap_plate_ns the same for other switches on one plate: rv1/rp1, cn1/rv1, cn1/rp1,
*                   cn2/rv2, bk/bkp
*
* Schedule, one row per clock (inputs change at that clock's rise):
*   k  m1 m0 pre dpol aux run
*   0  0  0  0   0    0   0   F
*   1  0  0  0   0    0   0   F
*   2  0  1  0   0    0   0   O
*   3  0  1  0   0    0   0   O
*   4  1  1  1   0    0   0   R, pre
*   5  1  1  1   0    0   0   R, pre
*   6  0  0  0   0    0   0   F (R->F)
*   7  0  0  0   0    0   0   F
*   8  1  1  0   0    0   0   R
*   9  1  1  0   0    0   0   R
*  10  1  0  0   0    0   0   A, run=0 (R->A)
*  11  1  0  0   0    0   0   A, run=0
*  12  1  0  0   0    0   1   A, run, dpol=0, aux=0
*  13  1  0  0   1    0   1   A, run, dpol=1, aux=0
*  14  1  0  0   1    1   1   A, run, dpol=1, aux=1
*  15  1  0  0   0    1   1   A, run, dpol=0, aux=1
*  16  0  0  0   0    0   0   F (A->F)
*  17  1  0  0   1    0   1   A, run, dpol=1 (F->A)
*  18  0  1  0   0    0   0   O (A->O)
*  19  1  1  0   0    0   0   R (O->R)
*  20  1  1  1   0    0   0   R, pre on (pre changes in R)
*  21  0  1  1   0    0   0   O (R->O), pre still high
*  22  0  0  0   0    0   0   F
*  23  0  0  0   0    0   0   F
.include ../spice/clkgen.spice
.include ../spice/phasedec.spice
.include ../spice/tgate.spice
.param tck=7.8125u
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vmid mid 0 {vdd/2}
vmid2 mid2 0 {vdd/2-0.02}
vclk clks 0 pulse(0 {vdd} 1u 2n 2n {tck/2-2n} {tck})
xbclk clk clks vdd 0 sg13g2_buf_1
xck vddd 0 clk p1 p1b p2 p2b p1e p1eb p2e p2eb cmpclk pa pab clkgen
vm1 m1s 0 pwl(0.0000u 0 32.2505u 0 32.2525u {1*vdd} 47.8755u {1*vdd} 47.8775u 0 63.5005u 0 63.5025u {1*vdd} 126.0005u {1*vdd} 126.0025u 0 133.8130u 0 133.8150u {1*vdd} 141.6255u {1*vdd} 141.6275u 0 149.4380u 0 149.4400u {1*vdd} 165.0630u {1*vdd} 165.0650u 0)
xbm1 m1 m1s vdd 0 sg13g2_buf_1
vm0 m0s 0 pwl(0.0000u 0 16.6255u 0 16.6275u {1*vdd} 47.8755u {1*vdd} 47.8775u 0 63.5005u 0 63.5025u {1*vdd} 79.1255u {1*vdd} 79.1275u 0 141.6255u 0 141.6275u {1*vdd} 172.8755u {1*vdd} 172.8775u 0)
xbm0 m0 m0s vdd 0 sg13g2_buf_1
vpre pres 0 pwl(0.0000u 0 32.2505u 0 32.2525u {1*vdd} 47.8755u {1*vdd} 47.8775u 0 157.2505u 0 157.2525u {1*vdd} 172.8755u {1*vdd} 172.8775u 0)
xbpre pre pres vdd 0 sg13g2_buf_1
vdpol dpols 0 pwl(0.0000u 0 102.5630u 0 102.5650u {1*vdd} 118.1880u {1*vdd} 118.1900u 0 133.8130u 0 133.8150u {1*vdd} 141.6255u {1*vdd} 141.6275u 0)
xbdpol dpol dpols vdd 0 sg13g2_buf_1
vaux auxs 0 pwl(0.0000u 0 110.3755u 0 110.3775u {1*vdd} 126.0005u {1*vdd} 126.0025u 0)
xbaux aux auxs vdd 0 sg13g2_buf_1
vrun runs 0 pwl(0.0000u 0 94.7505u 0 94.7525u {1*vdd} 126.0005u {1*vdd} 126.0025u 0 133.8130u 0 133.8150u {1*vdd} 141.6255u {1*vdd} 141.6275u 0)
xbrun run runs vdd 0 sg13g2_buf_1
xdec vddd 0 p1 p1b p2 p2b p1e p1eb p2e p2eb m1 m0 pre dpol aux run
+ n_ug1 t_cn1 t_cn1b t_rv1 t_rv1b t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg t_fvgb t_qv1 t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_xr t_xrb t_bk t_bkb t_bkp t_bkpb n_ug2 t_cn2 t_cn2b t_rv2 t_rv2b n_r2v n_r2s t_iv1 t_iv1b t_ivg t_ivgb phasedec
* loads: two tgates per t_ pair, two NMOS gates per n_ net, 5 fF wiring on every output
xlcn1a mid mid2 t_cn1 t_cn1b vdd 0 tgate
xlcn1b mid mid2 t_cn1 t_cn1b vdd 0 tgate
xwcn1a t_cn1 0 cparasitic c=5f
xwcn1b t_cn1b 0 cparasitic c=5f
xlrv1a mid mid2 t_rv1 t_rv1b vdd 0 tgate
xlrv1b mid mid2 t_rv1 t_rv1b vdd 0 tgate
xwrv1a t_rv1 0 cparasitic c=5f
xwrv1b t_rv1b 0 cparasitic c=5f
xlrp1a mid mid2 t_rp1 t_rp1b vdd 0 tgate
xlrp1b mid mid2 t_rp1 t_rp1b vdd 0 tgate
xwrp1a t_rp1 0 cparasitic c=5f
xwrp1b t_rp1b 0 cparasitic c=5f
xllina mid mid2 t_lin t_linb vdd 0 tgate
xllinb mid mid2 t_lin t_linb vdd 0 tgate
xwlina t_lin 0 cparasitic c=5f
xwlinb t_linb 0 cparasitic c=5f
xllaxa mid mid2 t_lax t_laxb vdd 0 tgate
xllaxb mid mid2 t_lax t_laxb vdd 0 tgate
xwlaxa t_lax 0 cparasitic c=5f
xwlaxb t_laxb 0 cparasitic c=5f
xllvga mid mid2 t_lvg t_lvgb vdd 0 tgate
xllvgb mid mid2 t_lvg t_lvgb vdd 0 tgate
xwlvga t_lvg 0 cparasitic c=5f
xwlvgb t_lvgb 0 cparasitic c=5f
xlfv2a mid mid2 t_fv2 t_fv2b vdd 0 tgate
xlfv2b mid mid2 t_fv2 t_fv2b vdd 0 tgate
xwfv2a t_fv2 0 cparasitic c=5f
xwfv2b t_fv2b 0 cparasitic c=5f
xlfvga mid mid2 t_fvg t_fvgb vdd 0 tgate
xlfvgb mid mid2 t_fvg t_fvgb vdd 0 tgate
xwfvga t_fvg 0 cparasitic c=5f
xwfvgb t_fvgb 0 cparasitic c=5f
xlqv1a mid mid2 t_qv1 t_qv1b vdd 0 tgate
xlqv1b mid mid2 t_qv1 t_qv1b vdd 0 tgate
xwqv1a t_qv1 0 cparasitic c=5f
xwqv1b t_qv1b 0 cparasitic c=5f
xlqvga mid mid2 t_qvg t_qvgb vdd 0 tgate
xlqvgb mid mid2 t_qvg t_qvgb vdd 0 tgate
xwqvga t_qvg 0 cparasitic c=5f
xwqvgb t_qvgb 0 cparasitic c=5f
xlnv1a mid mid2 t_nv1 t_nv1b vdd 0 tgate
xlnv1b mid mid2 t_nv1 t_nv1b vdd 0 tgate
xwnv1a t_nv1 0 cparasitic c=5f
xwnv1b t_nv1b 0 cparasitic c=5f
xlnvga mid mid2 t_nvg t_nvgb vdd 0 tgate
xlnvgb mid mid2 t_nvg t_nvgb vdd 0 tgate
xwnvga t_nvg 0 cparasitic c=5f
xwnvgb t_nvgb 0 cparasitic c=5f
xllima mid mid2 t_lim t_limb vdd 0 tgate
xllimb mid mid2 t_lim t_limb vdd 0 tgate
xwlima t_lim 0 cparasitic c=5f
xwlimb t_limb 0 cparasitic c=5f
xlxra mid mid2 t_xr t_xrb vdd 0 tgate
xlxrb mid mid2 t_xr t_xrb vdd 0 tgate
xwxra t_xr 0 cparasitic c=5f
xwxrb t_xrb 0 cparasitic c=5f
xlbka mid mid2 t_bk t_bkb vdd 0 tgate
xlbkb mid mid2 t_bk t_bkb vdd 0 tgate
xwbka t_bk 0 cparasitic c=5f
xwbkb t_bkb 0 cparasitic c=5f
xlbkpa mid mid2 t_bkp t_bkpb vdd 0 tgate
xlbkpb mid mid2 t_bkp t_bkpb vdd 0 tgate
xwbkpa t_bkp 0 cparasitic c=5f
xwbkpb t_bkpb 0 cparasitic c=5f
xlcn2a mid mid2 t_cn2 t_cn2b vdd 0 tgate
xlcn2b mid mid2 t_cn2 t_cn2b vdd 0 tgate
xwcn2a t_cn2 0 cparasitic c=5f
xwcn2b t_cn2b 0 cparasitic c=5f
xlrv2a mid mid2 t_rv2 t_rv2b vdd 0 tgate
xlrv2b mid mid2 t_rv2 t_rv2b vdd 0 tgate
xwrv2a t_rv2 0 cparasitic c=5f
xwrv2b t_rv2b 0 cparasitic c=5f
xliv1a mid mid2 t_iv1 t_iv1b vdd 0 tgate
xliv1b mid mid2 t_iv1 t_iv1b vdd 0 tgate
xwiv1a t_iv1 0 cparasitic c=5f
xwiv1b t_iv1b 0 cparasitic c=5f
xlivga mid mid2 t_ivg t_ivgb vdd 0 tgate
xlivgb mid mid2 t_ivg t_ivgb vdd 0 tgate
xwivga t_ivg 0 cparasitic c=5f
xwivgb t_ivgb 0 cparasitic c=5f
xlug1a mid n_ug1 mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xlug1b mid n_ug1 mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xwug1 n_ug1 0 cparasitic c=5f
xlr1va mid n_r1v mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xlr1vb mid n_r1v mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xwr1v n_r1v 0 cparasitic c=5f
xlr1sa mid n_r1s mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xlr1sb mid n_r1s mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xwr1s n_r1s 0 cparasitic c=5f
xlug2a mid n_ug2 mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xlug2b mid n_ug2 mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xwug2 n_ug2 0 cparasitic c=5f
xlr2va mid n_r2v mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xlr2vb mid n_r2v mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xwr2v n_r2v 0 cparasitic c=5f
xlr2sa mid n_r2s mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xlr2sb mid n_r2s mid2 0 sg13_lv_nmos w=0.3u l=0.13u
xwr2s n_r2s 0 cparasitic c=5f
* wiring on the phases (three decoders, the mux and the comparator share them in the IP)
xwp1 p1 0 cparasitic c=20f
xwp1b p1b 0 cparasitic c=20f
xwp2 p2 0 cparasitic c=20f
xwp2b p2b 0 cparasitic c=20f
xwp1e p1e 0 cparasitic c=20f
xwp1eb p1eb 0 cparasitic c=20f
xwp2e p2e 0 cparasitic c=20f
xwp2eb p2eb 0 cparasitic c=20f
xwcmpclk cmpclk 0 cparasitic c=20f
xwpa pa 0 cparasitic c=20f
xwpab pab 0 cparasitic c=20f
.control
set noaskquit
tran 15.625n 188.5000u
let hv = v(vdd)[0]/2
let tst = 1u + 7.8125u
* ---- overlaps: a switch is more than half on when its NMOS gate is above VDD/2 or its PMOS gate below
let late = time gt tst
let pair_overlap_ns = 0
let ov = integ(((v(t_lin) gt hv) or (v(t_linb) lt hv)) and ((v(t_lax) gt hv) or (v(t_laxb) lt hv)) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_lin) gt hv) or (v(t_linb) lt hv)) and ((v(t_lvg) gt hv) or (v(t_lvgb) lt hv)) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_lax) gt hv) or (v(t_laxb) lt hv)) and ((v(t_lvg) gt hv) or (v(t_lvgb) lt hv)) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_fv2) gt hv) or (v(t_fv2b) lt hv)) and ((v(t_fvg) gt hv) or (v(t_fvgb) lt hv)) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_qv1) gt hv) or (v(t_qv1b) lt hv)) and ((v(t_qvg) gt hv) or (v(t_qvgb) lt hv)) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_nv1) gt hv) or (v(t_nv1b) lt hv)) and ((v(t_nvg) gt hv) or (v(t_nvgb) lt hv)) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_iv1) gt hv) or (v(t_iv1b) lt hv)) and ((v(t_ivg) gt hv) or (v(t_ivgb) lt hv)) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ((v(n_r1v) gt hv) and (v(n_r1s) gt hv) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ((v(n_r2v) gt hv) and (v(n_r2s) gt hv) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_cn1) gt hv) or (v(t_cn1b) lt hv)) and (v(n_ug1) gt hv) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_cn2) gt hv) or (v(t_cn2b) lt hv)) and (v(n_ug2) gt hv) and late)
let pair_overlap_ns = max(pair_overlap_ns, ov[length(ov)-1]*1e9)
let pair_overlap_plate_ns = 0
let ov = integ(((v(t_rv1) gt hv) or (v(t_rv1b) lt hv)) and ((v(t_rp1) gt hv) or (v(t_rp1b) lt hv)) and late)
let pair_overlap_plate_ns = max(pair_overlap_plate_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_cn1) gt hv) or (v(t_cn1b) lt hv)) and ((v(t_rv1) gt hv) or (v(t_rv1b) lt hv)) and late)
let pair_overlap_plate_ns = max(pair_overlap_plate_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_cn1) gt hv) or (v(t_cn1b) lt hv)) and ((v(t_rp1) gt hv) or (v(t_rp1b) lt hv)) and late)
let pair_overlap_plate_ns = max(pair_overlap_plate_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_cn2) gt hv) or (v(t_cn2b) lt hv)) and ((v(t_rv2) gt hv) or (v(t_rv2b) lt hv)) and late)
let pair_overlap_plate_ns = max(pair_overlap_plate_ns, ov[length(ov)-1]*1e9)
let ov = integ(((v(t_bk) gt hv) or (v(t_bkb) lt hv)) and ((v(t_bkp) gt hv) or (v(t_bkpb) lt hv)) and late)
let pair_overlap_plate_ns = max(pair_overlap_plate_ns, ov[length(ov)-1]*1e9)
print pair_overlap_ns pair_overlap_plate_ns
set hvs = "$&hv"
* ---- table: sample mid-p1 and mid-p2 of clocks 1..N-1 on a 15.625 ns grid (tck/500)
linearize v(t_cn1) v(t_cn1b) v(t_rv1) v(t_rv1b) v(t_rp1) v(t_rp1b) v(t_lin) v(t_linb) v(t_lax) v(t_laxb) v(t_lvg) v(t_lvgb) v(t_fv2) v(t_fv2b) v(t_fvg) v(t_fvgb) v(t_qv1) v(t_qv1b) v(t_qvg) v(t_qvgb) v(t_nv1) v(t_nv1b) v(t_nvg) v(t_nvgb) v(t_lim) v(t_limb) v(t_xr) v(t_xrb) v(t_bk) v(t_bkb) v(t_bkp) v(t_bkpb) v(t_cn2) v(t_cn2b) v(t_rv2) v(t_rv2b) v(t_iv1) v(t_iv1b) v(t_ivg) v(t_ivgb) v(n_ug1) v(n_r1v) v(n_r1s) v(n_ug2) v(n_r2v) v(n_r2s)
compose s_m1 values 0 0 0 0 1 1 0 0 1 1 1 1 1 1 1 1 0 1 0 1 1 0 0 0
compose s_m0 values 0 0 1 1 1 1 0 0 1 1 0 0 0 0 0 0 0 0 1 1 1 1 0 0
compose s_pre values 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0
compose s_dpol values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 1 0 0 0 0 0 0
compose s_aux values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0
compose s_run values 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 1 0 0 0 0 0 0
let hv = $hvs
let table_errors = 0
let k = 1
while k < 24
  let m1 = s_m1[k]
  let m0 = s_m0[k]
  let pr = s_pre[k]
  let dp = s_dpol[k]
  let ax = s_aux[k]
  let rn = s_run[k]
  let ff = (1-m1)*(1-m0)
  let oo = (1-m1)*m0
  let aa = m1*(1-m0)
  let rr = m1*m0
  let fo = 1-m1
  let ph = 1
  while ph < 3
    let q1 = ph eq 1
    let q2 = ph eq 2
    let idx = 64 + k*500 + 125 + (ph-1)*250
    let ss = (dp and q2) or ((not dp) and q1)
    let tt = (dp and q1) or ((not dp) and q2)
    let e = ((not rr) and fo) or ((not rr) and aa and q1)
    let table_errors = table_errors + ((v(t_cn1)[idx] gt hv) ne e) + ((v(t_cn1b)[idx] gt hv) ne (not e))
    let e = rr and (not pr)
    let table_errors = table_errors + ((v(t_rv1)[idx] gt hv) ne e) + ((v(t_rv1b)[idx] gt hv) ne (not e))
    let e = rr and pr
    let table_errors = table_errors + ((v(t_rp1)[idx] gt hv) ne e) + ((v(t_rp1b)[idx] gt hv) ne (not e))
    let e = (ff and q2) or (aa and rn and (not ax) and ss)
    let table_errors = table_errors + ((v(t_lin)[idx] gt hv) ne e) + ((v(t_linb)[idx] gt hv) ne (not e))
    let e = aa and rn and ax and ss
    let table_errors = table_errors + ((v(t_lax)[idx] gt hv) ne e) + ((v(t_laxb)[idx] gt hv) ne (not e))
    let e = (ff and q1) or oo or rr or (aa and (not rn)) or (aa and rn and tt)
    let table_errors = table_errors + ((v(t_lvg)[idx] gt hv) ne e) + ((v(t_lvgb)[idx] gt hv) ne (not e))
    let e = fo and q1
    let table_errors = table_errors + ((v(t_fv2)[idx] gt hv) ne e) + ((v(t_fv2b)[idx] gt hv) ne (not e))
    let e = (not fo) or q2
    let table_errors = table_errors + ((v(t_fvg)[idx] gt hv) ne e) + ((v(t_fvgb)[idx] gt hv) ne (not e))
    let e = ff and q1
    let table_errors = table_errors + ((v(t_qv1)[idx] gt hv) ne e) + ((v(t_qv1b)[idx] gt hv) ne (not e))
    let e = (not ff) or q2
    let table_errors = table_errors + ((v(t_qvg)[idx] gt hv) ne e) + ((v(t_qvgb)[idx] gt hv) ne (not e))
    let e = oo and q2
    let table_errors = table_errors + ((v(t_nv1)[idx] gt hv) ne e) + ((v(t_nv1b)[idx] gt hv) ne (not e))
    let e = (not oo) or q1
    let table_errors = table_errors + ((v(t_nvg)[idx] gt hv) ne e) + ((v(t_nvgb)[idx] gt hv) ne (not e))
    let e = oo
    let table_errors = table_errors + ((v(t_lim)[idx] gt hv) ne e) + ((v(t_limb)[idx] gt hv) ne (not e))
    let e = not oo
    let table_errors = table_errors + ((v(t_xr)[idx] gt hv) ne e) + ((v(t_xrb)[idx] gt hv) ne (not e))
    let e = aa
    let table_errors = table_errors + ((v(t_bk)[idx] gt hv) ne e) + ((v(t_bkb)[idx] gt hv) ne (not e))
    let e = not aa
    let table_errors = table_errors + ((v(t_bkp)[idx] gt hv) ne e) + ((v(t_bkpb)[idx] gt hv) ne (not e))
    let e = (not rr) and fo
    let table_errors = table_errors + ((v(t_cn2)[idx] gt hv) ne e) + ((v(t_cn2b)[idx] gt hv) ne (not e))
    let e = rr or aa
    let table_errors = table_errors + ((v(t_rv2)[idx] gt hv) ne e) + ((v(t_rv2b)[idx] gt hv) ne (not e))
    let e = fo and q1
    let table_errors = table_errors + ((v(t_iv1)[idx] gt hv) ne e) + ((v(t_iv1b)[idx] gt hv) ne (not e))
    let e = (not fo) or q2
    let table_errors = table_errors + ((v(t_ivg)[idx] gt hv) ne e) + ((v(t_ivgb)[idx] gt hv) ne (not e))
    let e = rr or (aa and q2)
    let table_errors = table_errors + ((v(n_ug1)[idx] gt hv) ne e)
    let e = (fo and q2) or rr
    let table_errors = table_errors + ((v(n_r1v)[idx] gt hv) ne e)
    let e = (fo and q1) or aa
    let table_errors = table_errors + ((v(n_r1s)[idx] gt hv) ne e)
    let e = rr or aa
    let table_errors = table_errors + ((v(n_ug2)[idx] gt hv) ne e)
    let e = (fo and q1) or rr or aa
    let table_errors = table_errors + ((v(n_r2v)[idx] gt hv) ne e)
    let e = fo and q2
    let table_errors = table_errors + ((v(n_r2s)[idx] gt hv) ne e)
    let ph = ph + 1
  end
  let k = k + 1
end
print table_errors
.endc
.end
