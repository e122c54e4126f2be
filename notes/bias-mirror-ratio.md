# bias: mirror ratios off by 25-30 %

**Seen.** (1) An NMOS of w=6u l=12u mirrored from a w=3u l=12u diode carried 2.5x the diode's
current, not 2x. A PMOS w=6u l=4u from a w=1u l=4u diode carried 5.2x, not 6x. (2) With ratios in
fingers, the vbn and vbp diodes of the chain iref -> vbp -> vbn still carried 30 % too much: the
mirror devices sat at Vds 0.8-0.95 V against their diodes' 0.25-0.42 V.

**Cause.** (1) A strong width dependence of the kit's threshold in these widths. (2) An Early
voltage of only ~2 V in weak and moderate inversion.

**Fix.** (1) Every ratio is made with fingers of one width (NMOS unit w=1.5u l=12u, PMOS unit w=1u
l=4u, each 0.1 uA), never with w alone. (2) The two chain mirrors (xmnp, xmpn) are cascoded (gates
vcn, vcp), which puts the vbp and vbn diodes at 0.09-0.1 uA at every corner.
