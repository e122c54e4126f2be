* biquad_lq: two-integrator SC biquad with every mode switch (BQ1, BQ2)
.subckt biquad_lq vdd vss in aux v1 v2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn n_ug1 n_ug1b t_cn1 t_cn1b
+ t_rv1 t_rv1b t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg
+ t_fvgb t_qv1 t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b
+ t_rv2 t_rv2b n_r2v n_r2s ca=220.74f cb=1120.45f cq=21.96f cn=2.3f cbk=1545.18f cu=25f cx=460f kr=0.9
+ wcn1n=0.6u wcn1p=0.75u
* ---- integrator 1 ----
xo1 vdd vss vcm s1 v1 vbp vbn vcp vcn ota ; OTA1, non-inverting input at vcm
xcc1 v1 c1 cap_cmim w=10u l=10u ; OTA1's 0.15 pF compensation: its dominant pole is at its output; an OTA holding its state (feedback factor near 1, only wire and junctions on v1) crossed over at 9 MHz with 26-44 deg, 0.15 pF gives 60 deg or more (notes/ota-compensation.md)
xcs1 c1 t_bkb vss vss sg13_lv_nmos w=0.3u l=0.13u ; xcc1 to vss outside analyzer mode. In analyzer mode xcc1 is off while cn1 opens: on v1 it slowed OTA1's loop as cn1 opened, which then left more of cn1's charge in A's state (-0.108 mV a clock in BQ1 at fast_hot with it, -0.029 without: notes/analyzer-output-cap.md); switched at vss, a few kOhm with its full gate drive; minimum, for the least load on v1 while off
xcs1u c1 n_ug1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; xcc1 to vss while ug1 is on (OTA1 in unity gain in analyzer φ2e, and reset): that loop (cds1) had 52-60 deg without it; with its source at vss it opens after ug1 on the same falling gate, so its charge lands on v1 once s1 is cut off, where it does not enter the state; as xcs1
xwc1 c1 vss cparasitic c=2f ; estimated wire load: xcc1's bottom plate to xcs1, ~15 um
xca s1 a1 cap_cmim w={(sqrt(0.0256+6e15*ca)-0.16)/3e6} l={(sqrt(0.0256+6e15*ca)-0.16)/3e6} ; CA = cu/a: sets a = C12/CA (capdesign.py)
xug1 v1 n_ug1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ; unity gain in reset and CDS phase; both ends near vcm when on. 0.5u, sized to its dummy: most of its charge leaves through the OTA's output, not onto s1, so the dummy must be under half of it, and the dummy is already the kit's narrowest NMOS
xug1d s1 n_ug1b s1 vss sg13_lv_nmos w=0.15u l=0.13u ; dummy, 0.3 of xug1 with its ends on s1 and the complement gate: takes back xug1's charge on s1 as OTA1 leaves unity gain; the pair leaves +0.03 mV a clock in BQ1 at tt, slow_cold and fast_hot alike (doc/design.md, Biquad)
xcn1 a1 v1 t_cn1 t_cn1b vdd vss tgate wn={wcn1n} wp={wcn1p} ; CA to output; off in reset and from p1e's fall to p1's rise in analyzer mode. Widths (wcn1n, wcn1p) 0.6u/0.75u: 137 kOhm at vag and slow_cold against the default tgate's 250 kOhm, for the analyzer loop's margin (the stability bench gives A\'s loop its margin with it: notes/stability-cn1-table.md); NMOS-heavy because the two devices' charges on a1 cancel near wp/wn = 1.25 over the corners; no dummy on a1: a half-width one took back two to five times cn1's charge there (notes/analyzer-charge-per-clock.md)
xrv1 a1 vag t_rv1 t_rv1b vdd vss tgate ; reset: CA charged between s1 (vcm) and vag
xrp1 a1 vpre t_rp1 t_rp1b vdd vss tgate ; reset of the generator: CA charged to vpre, v1 starts near the amplitude
xr1v r1 n_r1v vcm vss sg13_lv_nmos w=0.3u l=0.13u ; shared right plate of the integrator-1 branches to vcm (early phase)
xr1s r1 n_r1s s1 vss sg13_lv_nmos w=0.15u l=0.13u ; shared right plate to the summing node (early phase); always on in analyzer (CDS). The kit's narrowest NMOS: on, with its gate at vdd over a channel at vcm, its gate current flows into A's state (6.0 pA at 0.3u, 1.2 pA at 0.15u, fast_hot op, notes/analyzer-gate-current.md)
xcin r1 l_in cap_cmim w={(sqrt(0.0256+6e15*kr*cu)-0.16)/3e6} l={(sqrt(0.0256+6e15*kr*cu)-0.16)/3e6} ; Cin's ramp share kr: with xcini, Cin = C12 (DC gain 1) and the analyzer's integrate; alone, its ramp, kr from the count equation (scripts/bistcount.py) so that the count sits near 96
xcini r1 l_ini cap_cmim w={(sqrt(0.0256+6e15*(1-kr)*cu)-0.16)/3e6} l={(sqrt(0.0256+6e15*(1-kr)*cu)-0.16)/3e6} ; Cin's integrate-only share 1 - kr
xlin l_in in t_lin t_linb vdd vss tgate ; input: previous biquad's v2
xlax l_in aux t_lax t_laxb vdd vss tgate ; analyzer ramp input: next biquad's v1
xlvg l_in vag t_lvg t_lvgb vdd vss tgate ; input plate to signal ground
xlini l_ini in t_lin t_linb vdd vss tgate ; integrate-only share to the input with xlin
xlvgi l_ini vag t_lvg t_lvgb vdd vss tgate ; integrate-only share to vag with xlvg: the same plate timing as xcin's, so it moves only while r1's island is driven
xlaxi l_ini vag t_lax t_laxb vdd vss tgate ; integrate-only share held at vag while xcin samples the ramp input: no charge from it in the ramp
xc12 r1 l_fb cap_cmim w={(sqrt(0.0256+6e15*cu)-0.16)/3e6} l={(sqrt(0.0256+6e15*cu)-0.16)/3e6} ; C12: loop feedback from v2, unit cap
xfv2 l_fb v2 t_fv2 t_fv2b vdd vss tgate ; C12 to v2 in phi1 (inverting)
xfvg l_fb vag t_fvg t_fvgb vdd vss tgate ; C12 to vag in phi2 or when parked
xcq r1 l_q cap_cmim w={(sqrt(0.0256+6e15*cq)-0.16)/3e6} l={(sqrt(0.0256+6e15*cq)-0.16)/3e6} ; CQ = d*CA: damping, sets Q
xqv1 l_q v1 t_qv1 t_qv1b vdd vss tgate ; CQ to v1 in phi1 (filter mode only)
xqvg l_q vag t_qvg t_qvgb vdd vss tgate ; CQ to vag
xcn r1 l_n cap_cmim w=1.2u l={(1e15*cn-0.096)/1.88e6} ; Cn = 2.3 fF, the smallest legal MIM with margin (R14): the negative resistor, one value in all three biquads so one limiter replica serves them (scripts/oscdesign.py)
xnv1 l_n v1 t_nv1 t_nv1b vdd vss tgate ; Cn samples v1 in phi2 (phases swapped: positive feedback)
xnvg l_n vag t_nvg t_nvgb vdd vss tgate ; Cn to vag in phi1 or when parked
xcx sx x cap_cmim w={(sqrt(0.0256+6e15*cx)-0.16)/3e6} l={(sqrt(0.0256+6e15*cx)-0.16)/3e6} ; Cx >= 200 Cn couples the clamp's charge into s1 while x moves well under the amplitude (R12)
xcxs sx t_lim s1 vss sg13_lv_nmos w=0.3u l=0.13u ; Cx on s1 only in oscillator mode: it would load s1 in filter and analyzer modes (R13)
xcxp sx t_limb vcm vss sg13_lv_nmos w=0.3u l=0.13u ; Cx's s1 plate parked at vcm otherwise, so it joins s1 with no charge step
xxr x vag t_limb t_lim vdd vss tgate ; x held at vag outside oscillator mode (reset sets the limiter's centre)
xlim v1 x gp gn vdd vss limiter ; amplitude limiter, active in oscillator mode
xglp gp vlimp t_lim t_limb vdd vss tgate ; PMOS clamp gate to the replica bias in oscillator mode
xglpo gp t_lim vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; else PMOS clamp gate to vdd: clamp off
xgln gn vlimn t_lim t_limb vdd vss tgate ; NMOS clamp gate to the replica bias in oscillator mode
xglno gn t_limb vss vss sg13_lv_nmos w=0.3u l=0.13u ; else NMOS clamp gate to vss: clamp off
xcbk sb ab cap_cmim w={(sqrt(0.0256+6e15*cbk)-0.16)/3e6} l={(sqrt(0.0256+6e15*cbk)-0.16)/3e6} ; analyzer bank: keeps A.v1 within vag +-200 mV over one period
xbks sb t_bk s1 vss sg13_lv_nmos w=0.15u l=0.13u ; bank to s1 in analyzer mode; the kit's narrowest NMOS, for its gate current into A's state as xr1s; small: with it at 4x and xbka at 16x A drifted -0.21 mV a clock at fast_hot against -0.05 (the wider devices' leakage onto the analyzer's floating nodes; analyzer bench, BQ1, scratch 2026-12-24 01:45-01:52 UTC), for 0.8-3 deg of A's margin at slow_cold that it does not need (notes/analyzer-charge-per-clock.md)
xbkp sb t_bkb vcm vss sg13_lv_nmos w=0.3u l=0.13u ; bank parked at vcm otherwise (same charge as CA in reset); minimum: off in analyzer mode, where its junction only loads sb, and parking is static
xbka ab a1 t_bk t_bkb vdd vss tgate ; bank bottom plate to a1 in analyzer mode; the default tgate, as xbks
xbkv ab vag t_bkb t_bk vdd vss tgate ; bank bottom plate parked at vag; default size: off in analyzer mode, where its junction only loads ab, and parking is static
* ---- integrator 2 ----
xo2 vdd vss vcm s2 v2 vbp vbn vcp vcn ota ; OTA2
xcc2 v2 vss cap_cmim w=10u l=10u ; OTA2's 0.15 pF compensation, as xcc1 (OTA2 is not in the analyzer's state, so not switched)
xcb s2 a2 cap_cmim w={(sqrt(0.0256+6e15*cb)-0.16)/3e6} l={(sqrt(0.0256+6e15*cb)-0.16)/3e6} ; CB = cu/b: sets b = C21/CB and so |v1/v2| at f0
xug2 v2 t_rv2 s2 vss sg13_lv_nmos w=0.3u l=0.13u ; unity gain in reset and while the biquad analyzes
xcn2 a2 v2 t_cn2 t_cn2b vdd vss tgate wn=9.6u wp=19.2u ; CB to output; 32x the default tgate (1/32 of its 250 kOhm at vag at slow_cold): static within a mode, so width costs no charge a clock; OTA2's integrating loop at slow_cold had 43 deg at 1x, 55 at 4x, 61 at 16x, 64 at 32x (stability, scratch runs 2026-12-23)
xrv2 a2 vag t_rv2 t_rv2b vdd vss tgate ; reset: CB charged between s2 (vcm) and vag
xr2v r2 n_r2v vcm vss sg13_lv_nmos w=0.3u l=0.13u ; right plate of C21 to vcm (early phase)
xr2s r2 n_r2s s2 vss sg13_lv_nmos w=0.3u l=0.13u ; right plate of C21 to s2 (early phase)
xc21 r2 l_21 cap_cmim w={(sqrt(0.0256+6e15*cu)-0.16)/3e6} l={(sqrt(0.0256+6e15*cu)-0.16)/3e6} ; C21: unit cap
xiv1 l_21 v1 t_fv2 t_fv2b vdd vss tgate ; C21 samples v1 in phi1 (non-inverting, transfers in phi2)
xivg l_21 vag t_fvg t_fvgb vdd vss tgate ; C21 to vag in phi2
.ends biquad_lq
