* limiter: the oscillator's amplitude limiter (docs/design.md, Oscillator in the architecture).
* A PMOS clamp (top) and an NMOS clamp (bottom) from the biquad's v1 to node x; x is coupled into
* the first integrator's summing node by Cx in the biquad and set to vag outside oscillator mode.
* The gates come from the bias block's replica (vlimp, vlimn) in oscillator mode, and from vdd / vss
* (clamps off) otherwise, so each clamp starts to conduct, exponentially in weak inversion, where v1
* stands Vlim from vag. Both devices equal the replica's in bias.spice.
.subckt limiter v1 x vlimp vlimn vdd vss
xp x vlimp v1 vdd sg13_lv_pmos w=0.3u l=2u ng=1 ; long L: slope set by weak-inversion n, not by DIBL; equals the bias replica
xn x vlimn v1 vss sg13_lv_nmos w=0.3u l=2u ng=1 ; long L as above; equals the bias replica
.ends limiter
