* bias: references and OTA biases of fumefilter, from 200 nA into iref

.subckt bias vdd vss iref vbp vbn vcp vcn vcm vag vpre vlimp vlimn
* ---- current mirror from iref ----
xmref iref iref vss vss sg13_lv_nmos w=3u l=12u ng=2 ; takes the 200 nA; 2 NMOS units, long for matching
xmnp nc1 iref vss vss sg13_lv_nmos w=1.5u l=12u ng=1 ; 0.1 uA into the PMOS diode
xmnpc vbp vcn nc1 vss sg13_lv_nmos w=4u l=1u ng=1 ; cascode: holds xmnp's Vds near the diode's (VA is only ~2 V)
xmbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ; PMOS unit diode, 0.1 uA: vbp (OTA tail 5 units)
xmpn pc1 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ; 0.1 uA into the NMOS diode
xmpnc vbn vcp pc1 vdd sg13_lv_pmos w=4u l=1u ng=1 ; cascode: holds xmpn's Vsd near the diode's
xmbn vbn vbn vss vss sg13_lv_nmos w=1.5u l=12u ng=1 ; NMOS unit diode, 0.1 uA: vbn (OTA sinks 4 units); keeps the iref pin off the OTA gates
* cascode gates: diodes far denser than the cascodes, so that the OTA's NMOS sinks keep Vds 0.15-0.18 V
* and its PMOS mirror Vsd ~0.18 V over corners: saturated, and the output swing of vag +-250 mV left
xmpcn vcn vcp vdd vdd sg13_lv_pmos w=0.5u l=15u ng=1 ; the vcn diode's current: a copy of the vcp diode, so vcn follows from iref through vcp alone
xmcn vcn vcn vss vss sg13_lv_nmos w=1.5u l=66u ng=3 ; vcn diode: Vgs(cascode) + ~0.16 V at the vcp diode's current (3 fingers of 66 um)
xmncp vcp iref vss vss sg13_lv_nmos w=1.5u l=25u ng=1 ; ~50 nA out of the vcp diode, mirrored from iref's own diode, which the bench current always drives: no line feeds its own current
xmcp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=15u ng=1 ; vcp diode: Vsg(cascode) + ~0.18 V
* bias-line decoupling: the six OTAs' tail and sink gates see their drains through Cgd
xcbp vbp vdd cap_cmim w=25.8u l=25.8u ; 1 pF
xcbn vbn vss cap_cmim w=25.8u l=25.8u ; 1 pF
xccp vcp vdd cap_cmim w=25.8u l=25.8u ; 1 pF
xccn vcn vss cap_cmim w=25.8u l=25.8u ; 1 pF

* ---- resistor string, 24 units of 250 kOhm (rhigh w=0.5u l=77u), ~0.18 uA at 1.2 V ----
xr1 vdd s1 vss rhigh w=0.5u l=77u ; top 9 units
xr2 s1 s2 vss rhigh w=0.5u l=77u ; string unit r = 250 kohm (77 um of rhigh): one resistor type sets every level by ratio
xr3 s2 s3 vss rhigh w=0.5u l=77u ; as xr2
xr4 s3 s4 vss rhigh w=0.5u l=77u ; as xr2
xr5 s4 s5 vss rhigh w=0.5u l=77u ; as xr2
xr6 s5 s6 vss rhigh w=0.5u l=77u ; as xr2
xr7 s6 s7 vss rhigh w=0.5u l=77u ; as xr2
xr8 s7 s8 vss rhigh w=0.5u l=77u ; as xr2
xr9 s8 vpre vss rhigh w=0.5u l=77u ; as xr2
xr10 vpre s10 vss rhigh w=0.5u l=77u ; Vlim: 3 units
xr11 s10 s11 vss rhigh w=0.5u l=77u ; as xr2
xr12 s11 vag_t vss rhigh w=0.5u l=77u ; as xr2
xr13 vag_t s13 vss rhigh w=0.5u l=77u ; -Vlim: 3 units
xr14 s13 s14 vss rhigh w=0.5u l=77u ; as xr2
xr15 s14 vneg vss rhigh w=0.5u l=77u ; as xr2
xr16 vneg s16 vss rhigh w=0.5u l=77u ; vneg to vcm_t: 2 units
xr17 s16 vcm_t vss rhigh w=0.5u l=77u ; as xr2
xr18 vcm_t s18 vss rhigh w=0.5u l=77u ; bottom 7 units
xr19 s18 s19 vss rhigh w=0.5u l=77u ; as xr2
xr20 s19 s20 vss rhigh w=0.5u l=77u ; as xr2
xr21 s20 s21 vss rhigh w=0.5u l=77u ; as xr2
xr22 s21 s22 vss rhigh w=0.5u l=77u ; as xr2
xr23 s22 s23 vss rhigh w=0.5u l=77u ; as xr2
xr24 s23 vss vss rhigh w=0.5u l=77u ; as xr2
* tap filters: 1.5 MOhm taps; 2 pF bounds their kT/C noise to 45 uV rms (corner 53 kHz)
xcft1 vag_t vss cap_cmim w=36.5u l=36.5u ; 2 pF
xcft2 vcm_t vss cap_cmim w=36.5u l=36.5u ; 2 pF
* vpre: the string tap itself (1.4 MOhm) held by 5 pF. Precharging 0.3 pF by <= 0.35 V dips it by
* <= 20 mV, recovered with tau = 7 us, to 0.25 mV within the 4 reset clocks (31 us)
xcpre vpre vss cap_cmim w=57.7u l=57.7u ; 5 pF

* ---- limiter replica: one clamp finger (w=0.3u l=2u, spice/limiter.spice) carries I0/160 ~ 78 pA
* where v1 stands Vlim from vag: the peak current at which the clamps' fundamental returns what
* Cn = 2.3 fF feeds at A ~ Vlim - 2 mV (tt), +1 mV (slow_cold), -8 mV (fast_hot), where the
* precharge (vpre, less ~1 mV lost at the release) leaves v1 (scripts/oscdesign.py; 192 fingers left
* A 5-7 mV above the release: notes/osc-release-offset.md). I0 = 12.5 nA comes from 8 unit devices in
* series (one unit of length 8x), so it holds its 1/8 of a unit at every corner; a narrow single
* mirror device drifted 1.7x against its complement at fast_hot (notes/limiter-replica-current.md). ----
xmrp vlimp vlimp vpre vdd sg13_lv_pmos w=48u l=2u ng=160 ; PMOS clamp replica: 160 clamp fingers, source at vpre, carries I0
xmi0n1 vlimp vbn i0n1 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; I0 sink: 8 NMOS units in series = 1/8 unit (12.5 nA)
xmi0n2 i0n1 vbn i0n2 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; I0 sink stack, unit 2 of 8
xmi0n3 i0n2 vbn i0n3 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; I0 sink stack, unit 3 of 8
xmi0n4 i0n3 vbn i0n4 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; I0 sink stack, unit 4 of 8
xmi0n5 i0n4 vbn i0n5 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; I0 sink stack, unit 5 of 8
xmi0n6 i0n5 vbn i0n6 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; I0 sink stack, unit 6 of 8
xmi0n7 i0n6 vbn i0n7 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; I0 sink stack, unit 7 of 8
xmi0n8 i0n7 vbn vss vss sg13_lv_nmos w=1.5u l=12u ng=1 ; I0 sink stack, unit 8 of 8
xmrn rnd vlimn vneg vss sg13_lv_nmos w=48u l=2u ng=160 ; NMOS clamp replica: 160 clamp fingers, source at vag - Vlim, carries I0; drain held above its gate
xmi0p1 rnd vbp i0p1 vdd sg13_lv_pmos w=1u l=4u ng=1 ; I0 source: 8 PMOS units in series = 1/8 unit (12.5 nA)
xmi0p2 i0p1 vbp i0p2 vdd sg13_lv_pmos w=1u l=4u ng=1 ; I0 source stack, unit 2 of 8
xmi0p3 i0p2 vbp i0p3 vdd sg13_lv_pmos w=1u l=4u ng=1 ; I0 source stack, unit 3 of 8
xmi0p4 i0p3 vbp i0p4 vdd sg13_lv_pmos w=1u l=4u ng=1 ; I0 source stack, unit 4 of 8
xmi0p5 i0p4 vbp i0p5 vdd sg13_lv_pmos w=1u l=4u ng=1 ; I0 source stack, unit 5 of 8
xmi0p6 i0p5 vbp i0p6 vdd sg13_lv_pmos w=1u l=4u ng=1 ; I0 source stack, unit 6 of 8
xmi0p7 i0p6 vbp i0p7 vdd sg13_lv_pmos w=1u l=4u ng=1 ; I0 source stack, unit 7 of 8
xmi0p8 i0p7 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ; I0 source stack, unit 8 of 8
* The NMOS replica's Vgs is only ~10 mV at fast_hot (~75 mV at tt): as a plain diode its Vds = Vgs
* would leave it in triode and the clamps 4.5x stronger than it. A follower closes the diode loop
* one Vgs higher, so the replica's drain sits 0.15-0.4 V above its source like a clamp's drain at x.
xmfn vdd rnd vlimn vss sg13_lv_nmos w=0.3u l=8u ng=1 ; follower: long, so its Vgs (the replica's extra Vds) is >= 0.12 V at fast_hot yet leaves the I0 source 0.1 V at slow_cold
xmfs1 vlimn vbn mfs1 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; follower sink: 4 NMOS units in series = 25 nA
xmfs2 mfs1 vbn mfs2 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; follower sink stack, unit 2 of 4
xmfs3 mfs2 vbn mfs3 vss sg13_lv_nmos w=1.5u l=12u ng=1 ; follower sink stack, unit 3 of 4
xmfs4 mfs3 vbn vss vss sg13_lv_nmos w=1.5u l=12u ng=1 ; follower sink stack, unit 4 of 4
xcrnd rnd vss cap_cmim w=12.9u l=12.9u ; 0.25 pF: the replica loop's dominant pole (crossover gm_rep / 0.25 pF, 147-160 kHz, 75-80 deg), the vlimn pole above it; small enough that I0 slews rnd 0.6-0.95 V at power-up in under 20 us. vlimn has no cap of its own: the follower drives it
xclp vlimp vss cap_cmim w=25.8u l=25.8u ; 1 pF: holds vlimp while the limiter gates switch onto it

* ---- reference buffers ----
xbag vdd vss vag_t vag vag vbp vbn bias_vagbuf ; vag buffer in unity gain (fb tied to out)
xbcm vdd vss vcm_t vcm vcm vbp vbn bias_vcmbuf ; vcm buffer in unity gain (fb tied to out)
* ---- estimated wire loads (kit cparasitic, about 0.12 fF/um of Metal1/Metal2 over field) on every
* internal node: besides the routing they bound the solver's iterates within a long time step, as the
* kit's PSP has no voltage limiting in Newton (notes/ota-internal-node-runaway.md) ----
xwiref iref vss cparasitic c=10f ; the reference input's run from the pin to the mirror diode, ~80 um
xwnc1 nc1 vss cparasitic c=2f ; cascode joint, ~15 um
xwpc1 pc1 vss cparasitic c=2f ; cascode joint, ~15 um
xwvagt vag_t vss cparasitic c=3f ; the string's vag tap to its filter cap and the buffer's input, ~25 um
xwvcmt vcm_t vss cparasitic c=3f ; the string's vcm tap to its filter cap and the buffer's input, ~25 um
xwvneg vneg vss cparasitic c=3f ; the string tap to the NMOS replica's source, ~25 um
xwrnd rnd vss cparasitic c=2f ; the replica's drain to the I0 source and the follower's gate, ~15 um
xws1 s1 vss cparasitic c=1f ; joint between two string resistors, ~8 um
xws2 s2 vss cparasitic c=1f ; as xws1
xws3 s3 vss cparasitic c=1f ; as xws1
xws4 s4 vss cparasitic c=1f ; as xws1
xws5 s5 vss cparasitic c=1f ; as xws1
xws6 s6 vss cparasitic c=1f ; as xws1
xws7 s7 vss cparasitic c=1f ; as xws1
xws8 s8 vss cparasitic c=1f ; as xws1
xws10 s10 vss cparasitic c=1f ; as xws1
xws11 s11 vss cparasitic c=1f ; as xws1
xws13 s13 vss cparasitic c=1f ; as xws1
xws14 s14 vss cparasitic c=1f ; as xws1
xws16 s16 vss cparasitic c=1f ; as xws1
xws18 s18 vss cparasitic c=1f ; as xws1
xws19 s19 vss cparasitic c=1f ; as xws1
xws20 s20 vss cparasitic c=1f ; as xws1
xws21 s21 vss cparasitic c=1f ; as xws1
xws22 s22 vss cparasitic c=1f ; as xws1
xws23 s23 vss cparasitic c=1f ; as xws1
xwi0n1 i0n1 vss cparasitic c=1f ; joint between two stacked sink units, ~8 um
xwi0n2 i0n2 vss cparasitic c=1f ; as xwi0n1
xwi0n3 i0n3 vss cparasitic c=1f ; as xwi0n1
xwi0n4 i0n4 vss cparasitic c=1f ; as xwi0n1
xwi0n5 i0n5 vss cparasitic c=1f ; as xwi0n1
xwi0n6 i0n6 vss cparasitic c=1f ; as xwi0n1
xwi0n7 i0n7 vss cparasitic c=1f ; as xwi0n1
xwi0p1 i0p1 vss cparasitic c=1f ; joint between two stacked source units, ~8 um
xwi0p2 i0p2 vss cparasitic c=1f ; as xwi0p1
xwi0p3 i0p3 vss cparasitic c=1f ; as xwi0p1
xwi0p4 i0p4 vss cparasitic c=1f ; as xwi0p1
xwi0p5 i0p5 vss cparasitic c=1f ; as xwi0p1
xwi0p6 i0p6 vss cparasitic c=1f ; as xwi0p1
xwi0p7 i0p7 vss cparasitic c=1f ; as xwi0p1
xwmfs1 mfs1 vss cparasitic c=1f ; as xwi0n1
xwmfs2 mfs2 vss cparasitic c=1f ; as xwi0n1
xwmfs3 mfs3 vss cparasitic c=1f ; as xwi0n1
.ends bias

* bias_vagbuf: unity-gain buffer for vag (input near vdd/2), decoupling inside.
* fb is the inverting input (tied to out in use; a stability bench breaks the loop there).
* Two stages with the 16 pF load as dominant pole: a low-gain first stage (gain ~4, set by a diode
* at its output) and a PMOS common-source output. Loop crossover = A1*gm_out/C ~ 280 kHz, so a kick
* decays with tau ~ 0.6 us (7 tau in half a clock); the first-stage pole stays a decade above it
* (phase margin ~84 deg).
.subckt bias_vagbuf vdd vss in out fb vbp vbn
xmt tl vbn vss vss sg13_lv_nmos w=6u l=12u ng=4 ; tail 0.4 uA, 4 NMOS units
xm1 g in tl vss sg13_lv_nmos w=8u l=2u ng=4 ; reference input, weak inversion, 16 um2: ~1.4 mV offset sigma
xm2 m fb tl vss sg13_lv_nmos w=8u l=2u ng=4 ; feedback input, on the mirror's diode side (negative loop)
xm3 m m vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ; mirror diode, 0.2 uA, 4 fingers of 0.05 uA
xm4 g m vdd vdd sg13_lv_pmos w=3u l=2u ng=3 ; mirror output, 3 fingers: 0.15 uA, leaves 0.05 uA to the diode md
xmd g g vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; 0.05 uA diode: sets the first stage's gain ~4 and its pole
xmo out g vdd vdd sg13_lv_pmos w=6u l=2u ng=6 ; output, 6x md: 0.3 uA; pulls up without limit
xmq out vbn vss vss sg13_lv_nmos w=4.5u l=12u ng=3 ; output sink 0.3 uA, 3 NMOS units: the pull-down limit
xc1 out vss cap_cmim w=51.7u l=51.7u ; 4 x 4.0 pF = 16 pF decoupling: 20x the 0.8 pF switched onto vag
xc2 out vss cap_cmim w=51.7u l=51.7u ; 4.0 pF more of the 16 pF decoupling
xc3 out vss cap_cmim w=51.7u l=51.7u ; as xc2
xc4 out vss cap_cmim w=51.7u l=51.7u ; as xc2
xwtl tl vss cparasitic c=3f ; tail net: the tail's drain to both input sources, ~25 um
xwg g vss cparasitic c=3f ; first stage's output: mirror, diode and the output device's gate, ~25 um
xwm m vss cparasitic c=3f ; mirror gate net, ~25 um
.ends bias_vagbuf

* bias_vcmbuf: unity-gain buffer for vcm (input near 0.35 V): the complement of bias_vagbuf, PMOS
* input pair, NMOS mirror and NMOS common-source output. fb as above.
.subckt bias_vcmbuf vdd vss in out fb vbp vbn
xmt tl vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4 ; tail 0.4 uA, 4 PMOS units
xm1 g in tl tl sg13_lv_pmos w=8u l=2u ng=4 ; reference input, weak inversion, bulk at source: ~0.8 mV offset sigma
xm2 m fb tl tl sg13_lv_pmos w=8u l=2u ng=4 ; feedback input, on the mirror's diode side
xm3 m m vss vss sg13_lv_nmos w=4u l=2u ng=4 ; mirror diode, 0.2 uA, 4 fingers of 0.05 uA
xm4 g m vss vss sg13_lv_nmos w=3u l=2u ng=3 ; mirror output, 3 fingers: 0.15 uA
xmd g g vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 0.05 uA diode: first-stage gain ~4
xmo out g vss vss sg13_lv_nmos w=6u l=2u ng=6 ; output, 6x md: 0.3 uA; pulls down without limit
xmq out vbp vdd vdd sg13_lv_pmos w=3u l=4u ng=3 ; output source 0.3 uA, 3 PMOS units: the pull-up limit
xc1 out vss cap_cmim w=51.7u l=51.7u ; 16 pF decoupling as for vag
xc2 out vss cap_cmim w=51.7u l=51.7u ; as xc2
xc3 out vss cap_cmim w=51.7u l=51.7u ; as xc2
xc4 out vss cap_cmim w=51.7u l=51.7u ; as xc2
xwtl tl vss cparasitic c=3f ; tail net: the tail's drain to both input sources, ~25 um
xwg g vss cparasitic c=3f ; first stage's output: mirror, diode and the output device's gate, ~25 um
xwm m vss cparasitic c=3f ; mirror gate net, ~25 um
.ends bias_vcmbuf
