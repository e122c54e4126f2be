* biquad_hq: BQ3, the high-Q (Q = 1.93) biquad of fumefilter. Same circuit as biquad_lq, with
* BQ3's capacitors from scripts/capdesign.py (rho = 1.2); a leaf cell of its own because it is the
* block that is drawn and extracted.
.subckt biquad_hq vdd vss in aux v1 v2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn n_ug1 t_cn1 t_cn1b
+ t_rv1 t_rv1b t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg
+ t_fvgb t_qv1 t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b
+ t_rv2 t_rv2b n_r2v n_r2s
xbq vdd vss in aux v1 v2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn n_ug1 t_cn1 t_cn1b t_rv1 t_rv1b
+ t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg t_fvgb t_qv1
+ t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b t_rv2 t_rv2b
+ n_r2v n_r2s biquad_lq ca=419.13f cb=611.15f cq=10.79f cn=4.11f cbk=838.26f cu=25f cx=50f ; BQ3 values (capdesign.py)
.ends biquad_hq
