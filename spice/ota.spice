* ota: weak-inversion PMOS-input folded-cascode OTA, single-ended output
.subckt ota vdd vss inp inn out vbp vbn vcp vcn
xmtail cs vbp vdd vdd sg13_lv_pmos w=5u l=4u ng=5 ; 0.5 uA: 5 PMOS units
xmp1 f1 inp cs cs sg13_lv_pmos w=8u l=2u ng=2 ; non-inverting input into the mirror side; gm/Id ~ 27, 16 um2: 0.8 mV offset sigma for the pair
xmp2 f2 inn cs cs sg13_lv_pmos w=8u l=2u ng=2 ; inverting input into the output side; bulk at source lowers Vsg for tail headroom at 1.08 V
xmn1 f1 vbn vss vss sg13_lv_nmos w=6u l=12u ng=4 ; 0.4 uA sink, 4 NMOS units; gm/Id ~ 20 and 72 um2 keep its offset share ~0.8 mV
xmn2 f2 vbn vss vss sg13_lv_nmos w=6u l=12u ng=4 ; 0.4 uA sink, matched to xmn1
xmn3 d1 vcn f1 vss sg13_lv_nmos w=12u l=3u ng=2 ; ~0.13 uA cascode, mirror side; l=3u for gm*ro ~ 40
xmn4 out vcn f2 vss sg13_lv_nmos w=12u l=3u ng=2 ; ~0.13 uA cascode, output side; weak inversion for the most gm on the folding node
xmp3 e1 d1 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ; mirror input: small gate area keeps the mirror pole-zero pair far above the crossover; 0.8 mV offset share
xmp4 e2 d1 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ; mirror output
xmp5 d1 vcp e1 vdd sg13_lv_pmos w=4u l=1u ng=1 ; PMOS cascode, diode side
xmp6 out vcp e2 vdd sg13_lv_pmos w=4u l=1u ng=1 ; PMOS cascode, output side: gm*ro ~ 500, the PMOS side is not the gain limit
* compensation: 0.15 pF at the output, in the biquad netlists (xcc1 switched off in analyzer mode, xcc2)
* estimated wire loads (kit cparasitic, about 0.12 fF/um of Metal1/Metal2 over field) on every internal
* node; they also bound the solver's iterates there within a long time step (the kit's PSP has no
* voltage limiting in Newton: notes/ota-internal-node-runaway.md)
xwcs cs vss cparasitic c=3f ; tail net: the tail's drain to both input sources across the pair, ~25 um
xwf1 f1 vss cparasitic c=3f ; folding node: input drain, sink drain and cascode source, ~25 um
xwf2 f2 vss cparasitic c=3f ; folding node, output side, as f1
xwd1 d1 vss cparasitic c=3f ; mirror gate net: the diode-side cascode's drain to both mirror gates, ~25 um
xwe1 e1 vss cparasitic c=3f ; mirror drain to its cascode's source, ~25 um with the mirror's routing
xwe2 e2 vss cparasitic c=3f ; as e1, output side
.ends ota
