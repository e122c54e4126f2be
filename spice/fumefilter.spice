* fumefilter: the whole IP, parent level (.included by the benches).
* Sixth-order SC Butterworth low-pass, 1.00 kHz from 128 kHz, with reuse-based BIST: in test mode one
* biquad generates, the next is under test and the third analyzes (docs/design.md). Holds the
* loop-back switch (BQ3.v2 to BQ1's input in phases 2 and 3), the input disconnect, and estimated
* wire loads (kit cparasitic) on the nets that run between blocks.
* Pins: in is the filter input, out the filter output (BQ3.v2), vag the signal ground that the
* application references its signal to; iref takes 200 nA from outside.
.subckt fumefilter vdd vss iref clk in out vag rst_n sdi sen sdo start done pass
xbias vdd vss iref vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias ; references and OTA biases
xclk vdd vss clk p1 p1b p2 p2b p1e p1eb p2e p2eb cmpclk pa pab clkgen ; two-phase non-overlapping clock, early phases
xlogic vdd vss lclk rst_n sen sdi start sgn thr m1_1 m0_1 m1_2 m0_2 m1_3 m0_3 pre1 pre2 pre3 dpol aux
+ run lb tin sel1 sel0 cen sdo done pass bist_logic ; BIST controller (d_cosim), kit buffers on its outputs
xdec1 vdd vss p1 p1b p2 p2b p1e p1eb p2e p2eb m1_1 m0_1 pre1 dpol aux run c1_n_ug1 c1_t_cn1
+ c1_t_cn1b c1_t_rv1 c1_t_rv1b c1_t_rp1 c1_t_rp1b c1_n_r1v c1_n_r1s c1_t_lin c1_t_linb c1_t_lax
+ c1_t_laxb c1_t_lvg c1_t_lvgb c1_t_fv2 c1_t_fv2b c1_t_fvg c1_t_fvgb c1_t_qv1 c1_t_qv1b c1_t_qvg
+ c1_t_qvgb c1_t_nv1 c1_t_nv1b c1_t_nvg c1_t_nvgb c1_t_lim c1_t_limb c1_t_bk c1_t_bkb c1_t_cn2
+ c1_t_cn2b c1_t_rv2 c1_t_rv2b c1_n_r2v c1_n_r2s phasedec ; control nets of BQ1
xbq1 vdd vss bq1in v1_2 v1_1 v2_1 vag vcm vpre vlimp vlimn vbp vbn vcp vcn c1_n_ug1 c1_t_cn1
+ c1_t_cn1b c1_t_rv1 c1_t_rv1b c1_t_rp1 c1_t_rp1b c1_n_r1v c1_n_r1s c1_t_lin c1_t_linb c1_t_lax
+ c1_t_laxb c1_t_lvg c1_t_lvgb c1_t_fv2 c1_t_fv2b c1_t_fvg c1_t_fvgb c1_t_qv1 c1_t_qv1b c1_t_qvg
+ c1_t_qvgb c1_t_nv1 c1_t_nv1b c1_t_nvg c1_t_nvgb c1_t_lim c1_t_limb c1_t_bk c1_t_bkb c1_t_cn2
+ c1_t_cn2b c1_t_rv2 c1_t_rv2b c1_n_r2v c1_n_r2s biquad_lq ca=220.74f cb=1120.45f cq=21.96f cn=2.17f
+ cbk=1545.18f cu=25f cx=50f ; BQ1, Q = 0.52, rho = 2.2 (capdesign.py)
xdec2 vdd vss p1 p1b p2 p2b p1e p1eb p2e p2eb m1_2 m0_2 pre2 dpol aux run c2_n_ug1 c2_t_cn1
+ c2_t_cn1b c2_t_rv1 c2_t_rv1b c2_t_rp1 c2_t_rp1b c2_n_r1v c2_n_r1s c2_t_lin c2_t_linb c2_t_lax
+ c2_t_laxb c2_t_lvg c2_t_lvgb c2_t_fv2 c2_t_fv2b c2_t_fvg c2_t_fvgb c2_t_qv1 c2_t_qv1b c2_t_qvg
+ c2_t_qvgb c2_t_nv1 c2_t_nv1b c2_t_nvg c2_t_nvgb c2_t_lim c2_t_limb c2_t_bk c2_t_bkb c2_t_cn2
+ c2_t_cn2b c2_t_rv2 c2_t_rv2b c2_n_r2v c2_n_r2s phasedec ; control nets of BQ2
xbq2 vdd vss v2_1 v1_3 v1_2 v2_2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn c2_n_ug1 c2_t_cn1
+ c2_t_cn1b c2_t_rv1 c2_t_rv1b c2_t_rp1 c2_t_rp1b c2_n_r1v c2_n_r1s c2_t_lin c2_t_linb c2_t_lax
+ c2_t_laxb c2_t_lvg c2_t_lvgb c2_t_fv2 c2_t_fv2b c2_t_fvg c2_t_fvgb c2_t_qv1 c2_t_qv1b c2_t_qvg
+ c2_t_qvgb c2_t_nv1 c2_t_nv1b c2_t_nvg c2_t_nvgb c2_t_lim c2_t_limb c2_t_bk c2_t_bkb c2_t_cn2
+ c2_t_cn2b c2_t_rv2 c2_t_rv2b c2_n_r2v c2_n_r2s biquad_lq ca=191.41f cb=1308.89f cq=13.76f cn=1.88f
+ cbk=957.05f cu=25f cx=50f ; BQ2, Q = 0.71, rho = 2.57 (capdesign.py)
xdec3 vdd vss p1 p1b p2 p2b p1e p1eb p2e p2eb m1_3 m0_3 pre3 dpol aux run c3_n_ug1 c3_t_cn1
+ c3_t_cn1b c3_t_rv1 c3_t_rv1b c3_t_rp1 c3_t_rp1b c3_n_r1v c3_n_r1s c3_t_lin c3_t_linb c3_t_lax
+ c3_t_laxb c3_t_lvg c3_t_lvgb c3_t_fv2 c3_t_fv2b c3_t_fvg c3_t_fvgb c3_t_qv1 c3_t_qv1b c3_t_qvg
+ c3_t_qvgb c3_t_nv1 c3_t_nv1b c3_t_nvg c3_t_nvgb c3_t_lim c3_t_limb c3_t_bk c3_t_bkb c3_t_cn2
+ c3_t_cn2b c3_t_rv2 c3_t_rv2b c3_n_r2v c3_n_r2s phasedec ; control nets of BQ3
xbq3 vdd vss v2_2 v1_1 v1_3 out vag vcm vpre vlimp vlimn vbp vbn vcp vcn c3_n_ug1 c3_t_cn1 c3_t_cn1b
+ c3_t_rv1 c3_t_rv1b c3_t_rp1 c3_t_rp1b c3_n_r1v c3_n_r1s c3_t_lin c3_t_linb c3_t_lax c3_t_laxb
+ c3_t_lvg c3_t_lvgb c3_t_fv2 c3_t_fv2b c3_t_fvg c3_t_fvgb c3_t_qv1 c3_t_qv1b c3_t_qvg c3_t_qvgb
+ c3_t_nv1 c3_t_nv1b c3_t_nvg c3_t_nvgb c3_t_lim c3_t_limb c3_t_bk c3_t_bkb c3_t_cn2 c3_t_cn2b
+ c3_t_rv2 c3_t_rv2b c3_n_r2v c3_n_r2s biquad_hq ; BQ3, Q = 1.93
* the logic's clock: clk once p2 has fallen, so the logic's outputs change inside the gap before p1
xlcb clkb clk vdd vss sg13g2_inv_1 ; complement of clk
xlck lclk clkb p2 vdd vss sg13g2_nor2_1 ; lclk rises when p2 falls (clk already high), falls with clk
* input selection: the filter input in filter mode, BQ3.v2 in phases 2 and 3, vag otherwise
xtinb tinb tin vdd vss sg13g2_inv_1 ; complement of test mode
xlbb lbb lb vdd vss sg13g2_inv_1 ; complement of loop-back
xpk park tinb lb vdd vss sg13g2_nor2_1 ; park = test mode and no loop-back
xpkb parkb park vdd vss sg13g2_inv_1 ; complement of park
xsin bq1in in tinb tin vdd vss tgate ; input disconnect: open in test mode
xslb bq1in out lb lbb vdd vss tgate ; loop-back switch
xspk bq1in vag park parkb vdd vss tgate ; BQ1's input at signal ground when neither
xmux vdd vss v1_1 v1_2 v1_3 sel1 sel0 pa pab cmp_in mux3 ; 3:1 comparator mux (G.v1 for sign, A.v1 for threshold)
xcmp vdd vss cmp_in vag cmpclk cen pa pab sgn thr comparator ; StrongARM, SR latch, sign and threshold latches
* estimated wire loads of the nets between blocks (kit cparasitic, follows the cap corner)
xw_v1_1 v1_1 vss cparasitic c=10f ; ~100 um of wire between blocks
xw_v1_2 v1_2 vss cparasitic c=10f ; ~100 um of wire between blocks
xw_v1_3 v1_3 vss cparasitic c=10f ; ~100 um of wire between blocks
xw_v2_1 v2_1 vss cparasitic c=10f ; ~100 um of wire between blocks
xw_v2_2 v2_2 vss cparasitic c=10f ; ~100 um of wire between blocks
xw_v2_3 out vss cparasitic c=10f ; ~100 um of wire between blocks
xw_bq1in bq1in vss cparasitic c=10f ; ~100 um of wire between blocks
xw_cmp_in cmp_in vss cparasitic c=10f ; ~100 um of wire between blocks
xw_vag vag vss cparasitic c=10f ; ~100 um of wire between blocks
xw_vcm vcm vss cparasitic c=10f ; ~100 um of wire between blocks
.ends fumefilter
