comp_offset: comparator offset and decision time behind mux3, fed by a real analyzer in use
.option reltol=1e-4 chgtol=1e-14
.option klu rshunt=1e12
.include ../spice/tgate.spice
.include ../spice/mux3.spice
.include ../spice/comparator.spice
.include ../spice/biquad_hq.spice
.include ../spice/swdrv.spice
.include ana_logic.inc
.param tclk0=4u tck=7.8125u nreset=2 ndown=1 nramp=15
.param tmode={tclk0 + (nreset + 1)*tck - tck/4}
.param tup={tclk0 + (nreset + 1 + ndown)*tck - tck/4}
.param tstop={tclk0 + (nreset + 1 + ndown + nramp + 1)*tck}
vdd vdd 0 {vdd}
* constants read back by the control section
vptck ptck 0 {tck}
vptc0 ptc0 0 {tclk0}
vpn0 pn0 0 {nreset + 1 + ndown}
vpnr pnr 0 {nramp}
vpts pts 0 {tstop}
iref vdd iref_pin dc 200n
xcir iref_pin 0 cap_cmim w=25.8u l=25.8u
.include clock.inc
xclkbuf clk clk_src vdd 0 sg13g2_buf_1
xbias vdd 0 iref_pin vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias
xclk vdd 0 clk p1 p2 p1e p2e cmpclk clkgen
xwp1 p1 0 cparasitic c=10f
xwp2 p2 0 cparasitic c=10f
xwp1e p1e 0 cparasitic c=10f
xwp2e p2e 0 cparasitic c=10f
xwcm cmpclk 0 cparasitic c=10f
* the tester: reset released at 2 us, reset mode (11) for two clocks, then analyzer (10) with
* run = 1 and phase index 01, each level through a kit buffer, changing in phi2
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd})
vm1 m1_src 0 dc {vdd}
vm0 m0_src 0 pwl(0 {vdd} {tmode} {vdd} {tmode + 2n} 0)
vrun run_src 0 pwl(0 0 {tmode} 0 {tmode + 2n} {vdd})
vs1 sel1_src 0 dc 0
vs0 sel0_src 0 dc {vdd}
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
xbm1 m1 m1_src vdd 0 sg13g2_buf_1
xbm0 m0 m0_src vdd 0 sg13g2_buf_1
xbrun run run_src vdd 0 sg13g2_buf_1
xbs1 sel1 sel1_src vdd 0 sg13g2_buf_1
xbs0 sel0 sel0_src vdd 0 sg13g2_buf_1
xlog vdd 0 rst_n p1 p2 p1e p2e m1 m0 run sel1 sel0 n_ug1 n_ug1b t_cn1 t_cn1b t_rv1 t_rv1b t_rp1 ; the logic's decode and mux enables
+ t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg t_fvgb t_qv1 t_qv1b
+ t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b t_rv2 t_rv2b n_r2v
+ n_r2s cen en1 en1b en2 en2b en3 en3b ana_logic
* A's input: the tester's source referenced to vag through a kit resistor, with the pin's capacitance
vin in_src vag pwl(0 0.5 {tup} 0.5 {tup + 2n} -0.05)
xrin ain in_src 0 rppd w=0.5u l=19u b=0
xcinp ain 0 cap_cmim w=25.8u l=25.8u
xbq vdd 0 ain vag v13 va2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn n_ug1 n_ug1b t_cn1 t_cn1b t_rv1 ; A: BQ3 in analyzer mode
+ t_rv1b t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg t_fvgb
+ t_qv1 t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b t_rv2
+ t_rv2b n_r2v n_r2s biquad_hq
* loads as in the IP: v1 feeds the mux and BQ2's aux input, v2 the next biquad's input branch
xw1 v13 0 cparasitic c=10f
xw2 va2 0 cparasitic c=10f
xl1 v13 0 cap_cmim w=4.08u l=4.08u
xl2 va2 0 cap_cmim w=4.08u l=4.08u
.ic v(v13)={vdd/2} v(xbq.a1)={vdd/2} v(xbq.s1)={7*vdd/24} v(va2)={vdd/2} v(xbq.a2)={vdd/2} v(xbq.s2)={7*vdd/24}
* the device under test
xmux vdd 0 vpre vag v13 en1 en1b en2 en2b en3 en3b cmpclk cmp_in mux3
xwcmp cmp_in 0 cparasitic c=10f
xcmp vdd 0 cmp_in vag cmpclk cen q qb comparator
xlq ql q vdd 0 sg13g2_inv_1
xlqb qbl qb vdd 0 sg13g2_inv_1
.save v(v13) v(vag) v(cmpclk) v(q) v(qb) v(p2) v(vdd) v(ptck) v(ptc0) v(pn0) v(pnr) v(pts)
.control
set noaskquit
* tstop = tclk0 + 20 tck (the .param above; the control section reads it back after the run)
tran 20n 160.25u 0 50n
let tck = v(ptck)[0]
let tc0 = v(ptc0)[0]
let n0 = v(pn0)[0]
let nramp = v(pnr)[0]
let tstop = v(pts)[0]
let vd = v(vdd)[0]
let hv = vd/2
let lo = vd/10
let bad = 0
if time[length(time)-1] lt tstop - 1n
  echo comp_offset: FAILED, the run stopped at $&time[length(time)-1] s
  let bad = 1
end
let kflip = -1
let gerr = 0
let xprev = 0
let xflip = 0
let xlast = 0
let k = 0
if bad eq 0
  dowhile k lt nramp
    let tf = tc0 + (n0 + k)*tck + tck/2
    let tfe = tf + 40n
    meas tran tcr when v(cmpclk)=$&hv rise=1 from=$&tf to=$&tfe
    meas tran xv1 find v(v13) at=$&tcr
    meas tran xag find v(vag) at=$&tcr
    let ta = tf + tck/4
    let tg = tf + tck/2 + tck/4
    meas tran qa find v(q) at=$&ta
    meas tran qg find v(q) at=$&tg
    if qg lt hv
      let gerr = gerr + 1
    end
    if qa gt hv
      if kflip lt 0
        let kflip = k
        let xlast = xprev
        let xflip = xv1 - xag
      end
    end
    let xprev = xv1 - xag
    let k = k + 1
  end
  if kflip lt 1
    echo comp_offset: FAILED, no flip within the ramp or a flip at its first step (kflip = $&kflip)
    let bad = 1
  end
end
if bad eq 0
  let offset_mv = (xlast + xflip)/2*1e3
  let tf = tc0 + (n0 + kflip - 1)*tck + tck/2
  let tend = tf + 60n
  meas tran tckr when v(cmpclk)=$&hv rise=1 from=$&tf to=$&tend
  meas tran tp2r when v(p2)=$&hv rise=1 from=$&tckr to=$&tend
  let hi = vd - lo
  meas tran tqf when v(q)=$&lo fall=1 from=$&tckr to=$&tend
  meas tran tqbr when v(qb)=$&hi rise=1 from=$&tckr to=$&tend
  let tset = tqf
  if tqbr gt tqf
    let tset = tqbr
  end
  let resolve_ns = (tset - tckr)*1e9
  let window_ns = (tp2r - tckr)*1e9
  let twa = tc0 + (n0 + kflip)*tck + tck/2
  let twe = twa + 60n
  meas tran twb when v(cmpclk)=$&hv rise=1 from=$&twa to=$&twe
  meas tran twc when v(p2)=$&hv rise=1 from=$&twb to=$&twe
  meas tran v1max max v(v13) from=$&twb to=$&twc
  meas tran v1min min v(v13) from=$&twb to=$&twc
  meas tran agmax max v(vag) from=$&twb to=$&twc
  meas tran agmin min v(vag) from=$&twb to=$&twc
  let kick_v1_mv = (v1max - v1min)*1e3
  let kick_vag_mv = (agmax - agmin)*1e3
  let g_errors = gerr
else
  let offset_mv = 1e6
  let resolve_ns = 1e6
  let window_ns = 1e6
  let g_errors = 1e6
  let kick_v1_mv = 1e6
  let kick_vag_mv = 1e6
end
print offset_mv resolve_ns window_ns g_errors kick_v1_mv kick_vag_mv
.endc
.end
