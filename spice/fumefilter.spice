* fumefilter: the whole IP, parent level
.subckt fumefilter vdd vss iref clk in out vag rst_n sdi sen sdo start done pass
xbias vdd vss iref vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias ; references and OTA biases
xclk vdd vss clk p1 p2 p1e p2e cmpclk clkgen ; two-phase non-overlapping clock, early phases, comparator clock
xlogic vdd vss rst_n sen sdi start q p1 p2 p1e p2e c1_n_ug1 c1_n_ug1b c1_t_cn1 c1_t_cn1b c1_t_rv1 ; controller, switch decode, mux decode (d_cosim); one kit inverter a net
+ c1_t_rv1b c1_t_rp1 c1_t_rp1b c1_n_r1v c1_n_r1s c1_t_lin c1_t_linb c1_t_lax c1_t_laxb c1_t_lvg
+ c1_t_lvgb c1_t_fv2 c1_t_fv2b c1_t_fvg c1_t_fvgb c1_t_qv1 c1_t_qv1b c1_t_qvg c1_t_qvgb c1_t_nv1
+ c1_t_nv1b c1_t_nvg c1_t_nvgb c1_t_lim c1_t_limb c1_t_bk c1_t_bkb c1_t_cn2 c1_t_cn2b c1_t_rv2
+ c1_t_rv2b c1_n_r2v c1_n_r2s c2_n_ug1 c2_n_ug1b c2_t_cn1 c2_t_cn1b c2_t_rv1 c2_t_rv1b c2_t_rp1 c2_t_rp1b
+ c2_n_r1v c2_n_r1s c2_t_lin c2_t_linb c2_t_lax c2_t_laxb c2_t_lvg c2_t_lvgb c2_t_fv2 c2_t_fv2b
+ c2_t_fvg c2_t_fvgb c2_t_qv1 c2_t_qv1b c2_t_qvg c2_t_qvgb c2_t_nv1 c2_t_nv1b c2_t_nvg c2_t_nvgb
+ c2_t_lim c2_t_limb c2_t_bk c2_t_bkb c2_t_cn2 c2_t_cn2b c2_t_rv2 c2_t_rv2b c2_n_r2v c2_n_r2s
+ c3_n_ug1 c3_n_ug1b c3_t_cn1 c3_t_cn1b c3_t_rv1 c3_t_rv1b c3_t_rp1 c3_t_rp1b c3_n_r1v c3_n_r1s c3_t_lin
+ c3_t_linb c3_t_lax c3_t_laxb c3_t_lvg c3_t_lvgb c3_t_fv2 c3_t_fv2b c3_t_fvg c3_t_fvgb c3_t_qv1
+ c3_t_qv1b c3_t_qvg c3_t_qvgb c3_t_nv1 c3_t_nv1b c3_t_nvg c3_t_nvgb c3_t_lim c3_t_limb c3_t_bk
+ c3_t_bkb c3_t_cn2 c3_t_cn2b c3_t_rv2 c3_t_rv2b c3_n_r2v c3_n_r2s cen en1 en1b en2 en2b en3
+ en3b t_sin t_sinb t_slb t_slbb t_spk t_spkb sdo done pass
+ bist_logic
xbq1 vdd vss bq1in v1_2 v1_1 v2_1 vag vcm vpre vlimp vlimn vbp vbn vcp vcn c1_n_ug1 c1_n_ug1b c1_t_cn1 ; BQ1, Q = 0.52, rho = 2.2 (scripts/capdesign.py)
+ c1_t_cn1b c1_t_rv1 c1_t_rv1b c1_t_rp1 c1_t_rp1b c1_n_r1v c1_n_r1s c1_t_lin c1_t_linb c1_t_lax
+ c1_t_laxb c1_t_lvg c1_t_lvgb c1_t_fv2 c1_t_fv2b c1_t_fvg c1_t_fvgb c1_t_qv1 c1_t_qv1b c1_t_qvg
+ c1_t_qvgb c1_t_nv1 c1_t_nv1b c1_t_nvg c1_t_nvgb c1_t_lim c1_t_limb c1_t_bk c1_t_bkb c1_t_cn2
+ c1_t_cn2b c1_t_rv2 c1_t_rv2b c1_n_r2v c1_n_r2s biquad_lq ca=220.74f cb=1120.45f cq=21.96f
+ cn=2.3f cbk=1545.18f cu=25f cx=460f kr=0.9
xbq2 vdd vss v2_1 v1_3 v1_2 v2_2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn c2_n_ug1 c2_n_ug1b c2_t_cn1 ; BQ2, Q = 0.71, rho = 2.57 (scripts/capdesign.py)
+ c2_t_cn1b c2_t_rv1 c2_t_rv1b c2_t_rp1 c2_t_rp1b c2_n_r1v c2_n_r1s c2_t_lin c2_t_linb c2_t_lax
+ c2_t_laxb c2_t_lvg c2_t_lvgb c2_t_fv2 c2_t_fv2b c2_t_fvg c2_t_fvgb c2_t_qv1 c2_t_qv1b c2_t_qvg
+ c2_t_qvgb c2_t_nv1 c2_t_nv1b c2_t_nvg c2_t_nvgb c2_t_lim c2_t_limb c2_t_bk c2_t_bkb c2_t_cn2
+ c2_t_cn2b c2_t_rv2 c2_t_rv2b c2_n_r2v c2_n_r2s biquad_lq ca=191.41f cb=1308.89f cq=13.76f
+ cn=2.3f cbk=957.05f cu=25f cx=460f kr=0.59
xbq3 vdd vss v2_2 v1_1 v1_3 out vag vcm vpre vlimp vlimn vbp vbn vcp vcn c3_n_ug1 c3_n_ug1b c3_t_cn1 ; BQ3, Q = 1.93, rho = 1.2: the drawn cell
+ c3_t_cn1b c3_t_rv1 c3_t_rv1b c3_t_rp1 c3_t_rp1b c3_n_r1v c3_n_r1s c3_t_lin c3_t_linb c3_t_lax
+ c3_t_laxb c3_t_lvg c3_t_lvgb c3_t_fv2 c3_t_fv2b c3_t_fvg c3_t_fvgb c3_t_qv1 c3_t_qv1b c3_t_qvg
+ c3_t_qvgb c3_t_nv1 c3_t_nv1b c3_t_nvg c3_t_nvgb c3_t_lim c3_t_limb c3_t_bk c3_t_bkb c3_t_cn2
+ c3_t_cn2b c3_t_rv2 c3_t_rv2b c3_n_r2v c3_n_r2s biquad_hq
+
* input selection: the filter input in filter mode, BQ3.v2 in phases 2 and 3, vag otherwise
xsin bq1in in t_sin t_sinb vdd vss tgate ; input disconnect: open in test mode
xslb bq1in out t_slb t_slbb vdd vss tgate ; loop-back switch
xspk bq1in vag t_spk t_spkb vdd vss tgate ; BQ1's input at signal ground in phase 1
xmux vdd vss v1_1 v1_2 v1_3 en1 en1b en2 en2b en3 en3b cmpclk cmp_in mux3 ; 3:1 comparator mux (G.v1 for sign, A.v1 for threshold)
xcmp vdd vss cmp_in vag cmpclk cen q qb comparator ; StrongARM and SR latch; the logic captures q
* estimated wire loads of the nets between blocks (kit cparasitic, follows the cap corner)
xw_v1_1 v1_1 vss cparasitic c=10f ; ~100 um of wire between blocks
xw_v1_2 v1_2 vss cparasitic c=10f ; as xw_v1_1
xw_v1_3 v1_3 vss cparasitic c=10f ; as xw_v1_1
xw_v2_1 v2_1 vss cparasitic c=10f ; as xw_v1_1
xw_v2_2 v2_2 vss cparasitic c=10f ; as xw_v1_1
xw_v2_3 out vss cparasitic c=10f ; as xw_v1_1
xw_bq1in bq1in vss cparasitic c=10f ; as xw_v1_1
xw_cmp_in cmp_in vss cparasitic c=10f ; as xw_v1_1
xw_vag vag vss cparasitic c=10f ; as xw_v1_1
xw_vcm vcm vss cparasitic c=10f ; as xw_v1_1
xw_p1 p1 vss cparasitic c=10f ; clkgen to the logic's input pins
xw_p2 p2 vss cparasitic c=10f ; as xw_p1
xw_p1e p1e vss cparasitic c=10f ; as xw_p1
xw_p2e p2e vss cparasitic c=10f ; as xw_p1
xw_cmpclk cmpclk vss cparasitic c=10f ; clkgen to the comparator
.ends fumefilter
