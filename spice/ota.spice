* ota: weak-inversion PMOS-input folded-cascode OTA, single-ended output.
* Input common mode at vcm (0.35 V), output at vag (VDD/2), linear over vag +-250 mV at 1.08 V.
* Currents (set by the bias block): tail 0.4 uA, each NMOS sink 0.4 uA, each output branch 0.2 uA;
* supply 0.8 uA. vbp: tail gate; vbn: sink gates; vcp, vcn: cascode gates.
* Output branch: wide-swing PMOS cascode mirror on top (diode side d1), NMOS cascodes below.
.subckt ota vdd vss inp inn out vbp vbn vcp vcn
* tail: 4 units of the bias block's PMOS unit (w=1u l=4u, 0.1 uA), strong inversion for low noise
xmtail cs vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ; 0.4 uA; l=4u for output resistance, matches the bias diode
* input pair: weak inversion (gm/Id ~ 27), 16 um2 each: ~0.8 mV offset sigma from the pair; bulk tied to source
xmp1 f1 inp cs cs sg13_lv_pmos w=8u l=2u ng=2 ; non-inverting input, folds into the mirror side
xmp2 f2 inn cs cs sg13_lv_pmos w=8u l=2u ng=2 ; inverting input, folds into the output side
* NMOS sinks: 4 units of the bias NMOS unit (w=0.75u l=6u, 0.1 uA); low gm/Id keeps their offset and noise small
xmn1 f1 vbn vss vss sg13_lv_nmos w=3u l=6u ng=1 ; 0.4 uA sink, Vds ~ 0.15 V set by vcn
xmn2 f2 vbn vss vss sg13_lv_nmos w=3u l=6u ng=1 ; 0.4 uA sink, matched to mn1
* NMOS cascodes: weak inversion, wide for a high folding-node pole, l=1u for gm*ro
xmn3 d1 vcn f1 vss sg13_lv_nmos w=4u l=1u ng=1 ; 0.2 uA, mirror side
xmn4 out vcn f2 vss sg13_lv_nmos w=4u l=1u ng=1 ; 0.2 uA, output side
* PMOS mirror: 2 units (w=1u l=4u per 0.1 uA), gates on the diode side d1
xmp3 e1 d1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; 0.2 uA, mirror input
xmp4 e2 d1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ; 0.2 uA, mirror output
* PMOS cascodes: weak inversion, Vsd of mp3/mp4 ~ 0.15 V set by vcp
xmp5 d1 vcp e1 vdd sg13_lv_pmos w=4u l=1u ng=1 ; 0.2 uA, diode side
xmp6 out vcp e2 vdd sg13_lv_pmos w=4u l=1u ng=1 ; 0.2 uA, output side
.ends ota
