* osc_common.inc: one biquad in oscillator mode with its bias, clock generator and phase decoder
* (architecture, Benches: osc1..3). The including deck instantiates the biquad as xbq with in and
* aux at vag and outputs v1, v2, and sets .param tclk0. Mode: reset (11, pre = 1) for four clocks,
* then oscillator (01) from the fifth clock rise on; the mode bits change 20 ns after a clock rise,
* as the logic's do, through kit buffers.
vdd vdd 0 {vdd}
iref vdd iref_pin dc 200n
vclk clk_src 0 pulse(0 {vdd} {tclk0} 5n 5n 3.90125u 7.8125u)
xclkbuf clk clk_src vdd 0 sg13g2_buf_1
xbias vdd 0 iref_pin vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias
xclk vdd 0 clk p1 p1b p2 p2b p1e p1eb p2e p2eb cmpclk pa pab clkgen
.param trel = {tclk0 + 4 * 7.8125u + 20n}
vm1 m1_src 0 pwl(0 {vdd} {trel} {vdd} {trel + 2n} 0)
vm0 m0_src 0 dc {vdd}
vpre pre_src 0 pwl(0 {vdd} {trel} {vdd} {trel + 2n} 0)
vzero zero 0 dc 0
xbm1 m1 m1_src vdd 0 sg13g2_buf_1
xbm0 m0 m0_src vdd 0 sg13g2_buf_1
xbpre pre pre_src vdd 0 sg13g2_buf_1
xdec vdd 0 p1 p1b p2 p2b p1e p1eb p2e p2eb m1 m0 pre zero zero zero n_ug1 t_cn1 t_cn1b t_rv1 t_rv1b
+ t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg t_fvgb t_qv1
+ t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b t_rv2 t_rv2b
+ n_r2v n_r2s phasedec
* loads as in the IP: v1 feeds the mux and the analyzer's aux input, v2 the next biquad
xw1 v1 0 cparasitic c=10f
xw2 v2 0 cparasitic c=10f
xl1 v1 0 cap_cmim w=4.08u l=4.08u
xl2 v2 0 cap_cmim w=4.08u l=4.08u
.save v(v1) v(vag) v(vpre)
.control
tran 20n 5m 0 100n
wrdata osc.txt v(v1) v(vag) v(vpre)
.endc
