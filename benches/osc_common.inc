* osc_common: one biquad in oscillator mode with its real neighbours (osc1..3)
.option klu rshunt=1e12
vdd vdd 0 {vdd}
iref vdd iref_pin dc 200n
xcir iref_pin 0 cap_cmim w=25.8u l=25.8u ; the pin and pad capacitance of the bias input (1 pF)
* the clock: every edge written out (first rise at 4 us: tclk0 must be 4u; notes/whole-ip-clock-breakpoints.md)
.include clock.inc
xclkbuf clk clk_src vdd 0 sg13g2_buf_1
xbias vdd 0 iref_pin vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias
xclk vdd 0 clk p1 p2 p1e p2e cmpclk clkgen
.param tmode = {tclk0 + 4 * 7.8125u - 7.8125u / 4}
vrst rst_src 0 pwl(0 0 {tclk0 / 2} 0 {tclk0 / 2 + 2n} {vdd})
vm1 m1_src 0 pwl(0 {vdd} {tmode} {vdd} {tmode + 2n} 0)
vm0 m0_src 0 dc {vdd}
vpre pre_src 0 dc {vdd}
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
xbm1 m1 m1_src vdd 0 sg13g2_buf_1
xbm0 m0 m0_src vdd 0 sg13g2_buf_1
xbpre pre pre_src vdd 0 sg13g2_buf_1
* the runs from clkgen to the logic and the comparator: the IP's parent level has 10 fF on each and
* clkgen none on its outputs, so the same here
xwp1 p1 0 cparasitic c=10f ; as the IP's p1 run to the logic
xwp2 p2 0 cparasitic c=10f ; as the IP's p2 run to the logic
xwp1e p1e 0 cparasitic c=10f ; as the IP's p1e run to the logic
xwp2e p2e 0 cparasitic c=10f ; as the IP's p2e run to the logic
xwcm cmpclk 0 cparasitic c=10f ; as the IP's cmpclk run (the comparator is not in this bench)
* the logic's input timing and output delay as in bist_logic (notes/logic-cosim-event-spacing.md)
aoi [rst_n p1e p2e m1 m0 pre] [d_rst_n d_p1e d_p2e d_m1 d_m0 d_pre] osc_in
aoil [p1 p2] [d_p1 d_p2] osc_in_late
.model osc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model osc_in_late adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=3.1n fall_delay=0.1n
aod [d_rst_n d_p1 d_p2 d_p1e d_p2e d_m1 d_m0 d_pre] [d_n_ug1 d_n_ug1b d_t_cn1 d_t_cn1b d_t_rv1
+ d_t_rv1b d_t_rp1 d_t_rp1b d_n_r1v d_n_r1s d_t_lin d_t_linb d_t_lax d_t_laxb d_t_lvg d_t_lvgb
+ d_t_fv2 d_t_fv2b d_t_fvg d_t_fvgb d_t_qv1 d_t_qv1b d_t_qvg d_t_qvgb d_t_nv1 d_t_nv1b d_t_nvg
+ d_t_nvgb d_t_lim d_t_limb d_t_bk d_t_bkb d_t_cn2 d_t_cn2b d_t_rv2 d_t_rv2b d_n_r2v d_n_r2s] osc_cosim
.model osc_cosim d_cosim delay=1n simulation="$ROOT/build/logic/osc_wrap.so"
aobn [ d_n_ug1 d_t_cn1b d_t_rv1 d_t_rp1 d_n_r1s d_t_linb d_t_lax d_t_lvg d_t_fv2 d_t_fvgb
+ d_t_qv1 d_t_qvgb d_t_nv1 d_t_nvgb d_t_lim d_t_bk d_t_cn2b d_t_rv2 d_n_r2v ] [ i_n_ug1 i_t_cn1b
+ i_t_rv1 i_t_rp1 i_n_r1s i_t_linb i_t_lax i_t_lvg i_t_fv2 i_t_fvgb i_t_qv1 i_t_qvgb i_t_nv1
+ i_t_nvgb i_t_lim i_t_bk i_t_cn2b i_t_rv2 i_n_r2v ] osc_own
aobc [ d_n_ug1b d_t_cn1 d_t_rv1b d_t_rp1b d_n_r1v d_t_lin d_t_laxb d_t_lvgb d_t_fv2b d_t_fvg d_t_qv1b
+ d_t_qvg d_t_nv1b d_t_nvg d_t_limb d_t_bkb d_t_cn2 d_t_rv2b d_n_r2s ] [ i_n_ug1b i_t_cn1 i_t_rv1b
+ i_t_rp1b i_n_r1v i_t_lin i_t_laxb i_t_lvgb i_t_fv2b i_t_fvg i_t_qv1b i_t_qvg i_t_nv1b i_t_nvg
+ i_t_limb i_t_bkb i_t_cn2 i_t_rv2b i_n_r2s ] osc_comp
* bridge polarity as in bist_logic (scripts/gen_logic_io.py): d_cosim's all-0 outputs before its first
* evaluation give the filter-mode phi2 state at the operating point
.model osc_own dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n
.model osc_comp dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
xdrv vdd 0 i_n_ug1 i_n_ug1b i_t_cn1 i_t_cn1b i_t_rv1 i_t_rv1b i_t_rp1 i_t_rp1b i_n_r1v i_n_r1s i_t_lin
+ i_t_linb i_t_lax i_t_laxb i_t_lvg i_t_lvgb i_t_fv2 i_t_fv2b i_t_fvg i_t_fvgb i_t_qv1 i_t_qv1b
+ i_t_qvg i_t_qvgb i_t_nv1 i_t_nv1b i_t_nvg i_t_nvgb i_t_lim i_t_limb i_t_bk i_t_bkb i_t_cn2
+ i_t_cn2b i_t_rv2 i_t_rv2b i_n_r2v i_n_r2s n_ug1 n_ug1b t_cn1 t_cn1b t_rv1 t_rv1b t_rp1 t_rp1b n_r1v
+ n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg t_fvgb t_qv1 t_qv1b t_qvg t_qvgb
+ t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b t_rv2 t_rv2b n_r2v n_r2s swdrv
* loads as in the IP: v1 feeds the mux and the analyzer's aux input, v2 the next biquad
xw1 v1 0 cparasitic c=10f
xw2 v2 0 cparasitic c=10f
xl1 v1 0 cap_cmim w=4.08u l=4.08u
xl2 v2 0 cap_cmim w=4.08u l=4.08u
.ic v(v1)={vdd/2} v(xbq.a1)={vdd/2} v(xbq.s1)={7*vdd/24} v(v2)={vdd/2} v(xbq.a2)={vdd/2} v(xbq.s2)={7*vdd/24}
.save v(v1) v(vag) v(vpre)
* maximum step 100 ns: at 500 ns osc1 (fast_hot), osc2 and osc3 (tt) stopped some 200 ns into reset,
* where the compensated OTAs end their slew (notes/ota-compensation.md); at 100 ns osc1 at tt gave the
* same peak and drift as at 500 ns (notes/sim-cost-per-clock.md)
.control
tran 20n 4.7m 0 100n
wrdata osc.txt v(v1) v(vag) v(vpre)
.endc
