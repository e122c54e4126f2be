* osc3: BQ3 (Q = 1.93) alone in oscillator mode, from reset with the generator precharge
.param tclk0 = 4u
.param cn_osc = 2.3f cx_osc = 460f ; biquad_hq's own values (a drawn cell takes no instance parameters), for osc_post
.csparam cn_osc = {cn_osc}
.csparam cx_osc = {cx_osc}
.include ../spice/biquad_lq.spice
.include ../spice/biquad_hq.spice
.include ../spice/limiter.spice
.include ../spice/swdrv.spice
xbq vdd 0 vag vag v1 v2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn n_ug1 n_ug1b t_cn1 t_cn1b t_rv1 t_rv1b
+ t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg t_fvgb t_qv1
+ t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b t_rv2 t_rv2b
+ n_r2v n_r2s biquad_hq
.include osc_common.inc
* the limiter's node x and Cx's other plate (s1 in oscillator mode): the clamp charge is Cx times
* the change of v(x) - v(sx)
.save v(xbq.x) v(xbq.sx)
.control
wrdata osc_lim.txt v(xbq.x) v(xbq.sx)
echo "$&cn_osc $&cx_osc" > osc_caps.txt
shell python3 $ROOT/benches/osc_post.py --cpu osc_cpu.txt
.endc
.end
