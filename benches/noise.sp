noise: integrated output noise of the filter at out, an estimate from .noise and kT/C
.include ../spice/tgate.spice
.include ../spice/ota.spice
.include ../spice/limiter.spice
.include ../spice/bias.spice
.include ../spice/biquad_lq.spice
.include ../spice/biquad_hq.spice
* capacitor values of the three biquads (spice/fumefilter.spice for BQ1, BQ2; spice/biquad_hq.spice for BQ3)
.param cu=25f
.param ca1=220.74f cb1=1120.45f cq1=21.96f cn1=2.17f cbk1=1545.18f
.param ca2=191.41f cb2=1308.89f cq2=13.76f cn2=1.88f cbk2=957.05f
.param ca3=419.13f cb3=611.15f cq3=10.79f cn3=4.11f
.param cx=50f fs=128k
* constants read back by the control section
vpc1 pc1 0 {ca1}
vpc2 pc2 0 {cb1}
vpc3 pc3 0 {cq1}
vpc4 pc4 0 {cn1}
vpc5 pc5 0 {ca2}
vpc6 pc6 0 {cb2}
vpc7 pc7 0 {cq2}
vpc8 pc8 0 {cn2}
vpc9 pc9 0 {ca3}
vpc10 pc10 0 {cb3}
vpc11 pc11 0 {cq3}
vpc12 pc12 0 {cn3}
vpc13 pc13 0 {cu}
vpc14 pc14 0 {cx}
vpc15 pc15 0 {fs}
* supply, reference current
vdd vdd 0 {vdd}
iref vdd iref 200n
xcir iref 0 cap_cmim w=25.8u l=25.8u ; the pin and pad capacitance (as benches/fixture.inc)
xbias vdd 0 iref vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias
* filter input at rest: tied to vag through a 0 V source, the .noise input
vin in vag dc 0 ac 1
* control levels of the frozen state: p1s high in the phi1 state, p2s in the phi2 state
vp1 p1s 0 {vdd}
vp1b p1sb 0 0
vp2 p2s 0 0
vp2b p2sb 0 {vdd}
* the three biquads in filter mode; nets that do not move with the phase sit at vdd or 0
* ports: n_ug1 n_ug1b t_cn1 t_cn1b t_rv1 t_rv1b t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb
*        t_fv2 t_fv2b t_fvg t_fvgb t_qv1 t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb
*        t_bk t_bkb t_cn2 t_cn2b t_rv2 t_rv2b n_r2v n_r2s
xbq1 vdd 0 in v1_2 v1_1 v2_1 vag vcm vpre vlimp vlimn vbp vbn vcp vcn 0 vdd vdd 0 0 vdd 0 vdd p2s p1s
+ p2s p2sb 0 vdd p1s p1sb p1s p1sb p2s p2sb p1s p1sb p2s p2sb 0 vdd vdd 0 0 vdd 0 vdd vdd 0 0 vdd
+ p1s p2s biquad_lq ca={ca1} cb={cb1} cq={cq1} cn={cn1} cbk={cbk1} cu={cu} cx={cx}
xbq2 vdd 0 v2_1 v1_3 v1_2 v2_2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn 0 vdd vdd 0 0 vdd 0 vdd p2s p1s
+ p2s p2sb 0 vdd p1s p1sb p1s p1sb p2s p2sb p1s p1sb p2s p2sb 0 vdd vdd 0 0 vdd 0 vdd vdd 0 0 vdd
+ p1s p2s biquad_lq ca={ca2} cb={cb2} cq={cq2} cn={cn2} cbk={cbk2} cu={cu} cx={cx}
xbq3 vdd 0 v2_2 v1_1 v1_3 out vag vcm vpre vlimp vlimn vbp vbn vcp vcn 0 vdd vdd 0 0 vdd 0 vdd p2s p1s
+ p2s p2sb 0 vdd p1s p1sb p1s p1sb p2s p2sb p1s p1sb p2s p2sb 0 vdd vdd 0 0 vdd 0 vdd vdd 0 0 vdd
+ p1s p2s biquad_hq
* operating point of the integrators (see the header): noiseless, this bench only. Each is a
* 10 GOhm noiseless resistor in series with a DC source of vag - vcm (5/24 vdd) across CA and CB,
* so that at DC each OTA output sits at vag with its summing node at vcm, as in operation.
rdc11 xbq1.s1 d11 10g noisy=0
vdc11 xbq1.a1 d11 {5*vdd/24}
rdc12 xbq1.s2 d12 10g noisy=0
vdc12 xbq1.a2 d12 {5*vdd/24}
rdc21 xbq2.s1 d21 10g noisy=0
vdc21 xbq2.a1 d21 {5*vdd/24}
rdc22 xbq2.s2 d22 10g noisy=0
vdc22 xbq2.a2 d22 {5*vdd/24}
rdc31 xbq3.s1 d31 10g noisy=0
vdc31 xbq3.a1 d31 {5*vdd/24}
rdc32 xbq3.s2 d32 10g noisy=0
vdc32 xbq3.a2 d32 {5*vdd/24}
* starting values for the operating point (a guess only; the nodes settle where the circuit puts them)
.nodeset v(v1_1)={vdd/2} v(v2_1)={vdd/2} v(v1_2)={vdd/2} v(v2_2)={vdd/2} v(v1_3)={vdd/2} v(out)={vdd/2}
.nodeset v(xbq1.s1)={7*vdd/24} v(xbq1.s2)={7*vdd/24} v(xbq2.s1)={7*vdd/24} v(xbq2.s2)={7*vdd/24}
.nodeset v(xbq3.s1)={7*vdd/24} v(xbq3.s2)={7*vdd/24} v(vag)={vdd/2} v(vcm)={7*vdd/24}
* next stage's sampler on out
xsmp out smp p2s p2sb vdd 0 tgate
xcsmp smp 0 cap_cmim w=25.8u l=25.8u
rsmp smp vag 10g noisy=0
* wire loads of the nets between blocks (as spice/fumefilter.spice)
xw11 v1_1 0 cparasitic c=10f
xw12 v1_2 0 cparasitic c=10f
xw13 v1_3 0 cparasitic c=10f
xw21 v2_1 0 cparasitic c=10f
xw22 v2_2 0 cparasitic c=10f
xw23 out 0 cparasitic c=10f
* kT and the unit cap of this corner, and the check that the kit's resistors make noise
vcal cal 0 dc 0 ac 1
xrk cal k1 0 rhigh w=0.5u l=5u
ck1 k1 0 1p
xru cal u1 0 rhigh w=0.5u l=5u
xcu1 u1 0 cap_cmim w=25.8u l=25.8u
.control
set noaskquit
op
let vddv = v(vdd)
let vop_v1_1 = v(v1_1)
let vop_v1_3 = v(v1_3)
let vop_out = v(out)
let vop_vag = v(vag)
let vop_vcm = v(vcm)
set vddx = "$&vddv"
* every noise run makes a plot of its own: its total is kept in a variable, and the formula is
* worked in the operating point's plot (op1) at the end
* ---- kT and the corner's cap
noise v(k1) vcal dec 10 1 1g
set nk = "$&onoise_total"
noise v(u1) vcal dec 10 1 1g
set nu = "$&onoise_total"
* ---- (b) transfer-phase noise: phi1 state for the integrators 1, phi2 for the integrators 2
noise v(xbq1.s1) vin dec 10 1 1g
set n11 = "$&onoise_total"
noise v(xbq2.s1) vin dec 10 1 1g
set n21 = "$&onoise_total"
noise v(xbq3.s1) vin dec 10 1 1g
set n31 = "$&onoise_total"
alter vp1 dc = 0
alter vp1b dc = $vddx
alter vp2 dc = $vddx
alter vp2b dc = 0
noise v(xbq1.s2) vin dec 10 1 1g
set n12 = "$&onoise_total"
noise v(xbq2.s2) vin dec 10 1 1g
set n22 = "$&onoise_total"
noise v(xbq3.s2) vin dec 10 1 1g
set n32 = "$&onoise_total"
setplot op1
let ca1 = v(pc1)
let cb1 = v(pc2)
let cq1 = v(pc3)
let cn1 = v(pc4)
let ca2 = v(pc5)
let cb2 = v(pc6)
let cq2 = v(pc7)
let cn2 = v(pc8)
let ca3 = v(pc9)
let cb3 = v(pc10)
let cq3 = v(pc11)
let cn3 = v(pc12)
let cu = v(pc13)
let cx = v(pc14)
let fs = v(pc15)
let kt = $nk^2*1e-12
let cmim = kt/$nu^2
let sc = cmim/1.0021e-12
let cuact = cu*sc
let vt11 = $n11^2
let vt21 = $n21^2
let vt31 = $n31^2
let vt12 = $n12^2
let vt22 = $n22^2
let vt32 = $n32^2
let bad = 0
if kt lt 3.0e-21
  echo noise: FAILED, the kit's rhigh makes no or too little noise (kT read $&kt J)
  let bad = 1
end
if kt gt 6.0e-21
  echo noise: FAILED, kT read $&kt J, far above any corner temperature
  let bad = 1
end
* ---- the formula, capacitances scaled to this corner
let kb = kt
let n = 8192
let f = (vector(n) + 0.5)*(fs/2)/n
let zi = cos(2*pi*f/fs) - j(sin(2*pi*f/fs))
* biquad b: a = C12/CA, b = C21/CB, c = Cin/CA (C12 = C21 = Cin = cu), d = CQ/CA, zi = 1/z;
* Hu = b c zi/Den (u to v2); per unit charge Hs1 = b zi/(CA Den) (s1 to v2, = Hu/Cin) and
* Hs2 = (1 + d - zi)/(CB Den) (s2 to v2); capacitances at this corner (sc)
let a1 = cu/ca1
let b1 = cu/cb1
let d1 = cq1/ca1
let den1 = (1 + d1 - zi)*(1 - zi) + a1*b1*zi
let hu1 = b1*(cu/ca1)*zi/den1
let hs11 = b1*zi/(ca1*sc*den1)
let hs12 = (1 + d1 - zi)/(cb1*sc*den1)
let a2 = cu/ca2
let b2 = cu/cb2
let d2 = cq2/ca2
let den2 = (1 + d2 - zi)*(1 - zi) + a2*b2*zi
let hu2 = b2*(cu/ca2)*zi/den2
let hs21 = b2*zi/(ca2*sc*den2)
let hs22 = (1 + d2 - zi)/(cb2*sc*den2)
let a3 = cu/ca3
let b3 = cu/cb3
let d3 = cq3/ca3
let den3 = (1 + d3 - zi)*(1 - zi) + a3*b3*zi
let hu3 = b3*(cu/ca3)*zi/den3
let hs31 = b3*zi/(ca3*sc*den3)
let hs32 = (1 + d3 - zi)/(cb3*sc*den3)
* mean |H|^2 from each summing node to out (per unit charge)
let g11 = mean(mag(hs11*hu2*hu3)^2)
let g12 = mean(mag(hs12*hu2*hu3)^2)
let g21 = mean(mag(hs21*hu3)^2)
let g22 = mean(mag(hs22*hu3)^2)
let g31 = mean(mag(hs31)^2)
let g32 = mean(mag(hs32)^2)
* (a) sampling-phase charge variances, per clock
let qa11 = kb*(cu + cu + cq1 + cn1)*sc
let qa12 = kb*cu*sc
let qa21 = kb*(cu + cu + cq2 + cn2)*sc
let qa22 = kb*cu*sc
let qa31 = kb*(cu + cu + cq3 + cn3)*sc
let qa32 = kb*cu*sc
* (b) transfer-phase charge variances: vi^2 (Cf Ct/(Cf + Ct))^2
let ct11 = (cu + cu + cq1 + cn1)*sc
let qb11 = vt11*ct11^2
let ct12 = cu*sc
let qb12 = vt12*ct12^2
let ct21 = (cu + cu + cq2 + cn2)*sc
let qb21 = vt21*ct21^2
let ct22 = cu*sc
let qb22 = vt22*ct22^2
let ct31 = (cu + cu + cq3 + cn3)*sc
let qb31 = vt31*ct31^2
let ct32 = cu*sc
let qb32 = vt32*ct32^2
let vka = qa11*g11 + qa12*g12 + qa21*g21 + qa22*g22 + qa31*g31 + qa32*g32
let vkb = qb11*g11 + qb12*g12 + qb21*g21 + qb22*g22 + qb31*g31 + qb32*g32
let dcgain = mag(hu1[0]*hu2[0]*hu3[0])
if bad eq 0
  let vn_ktc_uv = sqrt(vka)*1e6
  let vn_tr_uv = sqrt(vkb)*1e6
  let vn_out_uv = sqrt(vka + vkb)*1e6
else
  let vn_ktc_uv = 1e6
  let vn_tr_uv = 1e6
  let vn_out_uv = 1e6
end
let vn_b1i1_uv = sqrt((qa11 + qb11)*g11)*1e6
let vn_b1i2_uv = sqrt((qa12 + qb12)*g12)*1e6
let vn_b2i1_uv = sqrt((qa21 + qb21)*g21)*1e6
let vn_b2i2_uv = sqrt((qa22 + qb22)*g22)*1e6
let vn_b3i1_uv = sqrt((qa31 + qb31)*g31)*1e6
let vn_b3i2_uv = sqrt((qa32 + qb32)*g32)*1e6
let kt_zj = kt*1e21
let cu_ff = cuact*1e15
let vs_uv_11 = sqrt(vt11)*1e6
let vs_uv_12 = sqrt(vt12)*1e6
let vs_uv_21 = sqrt(vt21)*1e6
let vs_uv_22 = sqrt(vt22)*1e6
let vs_uv_31 = sqrt(vt31)*1e6
let vs_uv_32 = sqrt(vt32)*1e6
print dcgain vop_v1_1 vop_v1_3 vop_out vop_vag vop_vcm
print vs_uv_11 vs_uv_12 vs_uv_21 vs_uv_22 vs_uv_31 vs_uv_32
print vn_b1i1_uv vn_b1i2_uv vn_b2i1_uv vn_b2i2_uv vn_b3i1_uv vn_b3i2_uv
print kt_zj cu_ff vn_ktc_uv vn_tr_uv vn_out_uv
.endc
.end
