* limiter: the oscillator's amplitude limiter (doc/design.md, Oscillator in the architecture).
* A PMOS clamp (top) and an NMOS clamp (bottom) from the biquad's v1 to node x; x is coupled into
* the first integrator's summing node by Cx in the biquad and set to vag outside oscillator mode.
* The gates come from the bias block's replica (vlimp, vlimn) in oscillator mode, and from vdd / vss
* (clamps off) otherwise. Each clamp is one finger of its replica (bias.spice: 160 fingers carrying
* I0 = 12.5 nA, source at vpre or at vag - Vlim), so it carries I0/160 ~ 78 pA where v1 stands Vlim
* from vag. Its gate and bulk are fixed and v1 moves its source, so in weak inversion the current
* grows e-fold every Ut (26 mV at 27 C), not n*Ut (benches/limiter_iv.sp measures 26.3-26.6 mV at tt):
* the amplitude sits a few mV from Vlim (scripts/oscdesign.py). Cx carries no DC, so x settles where
* the two clamps pass equal charge; the reverse conduction of the stronger one (x toward its side)
* balances a mismatch of the two within a few tens of mV of x.
.subckt limiter v1 x vlimp vlimn vdd vss
xp x vlimp v1 vdd sg13_lv_pmos w=0.3u l=2u ng=1 ; one finger of the PMOS replica (same w, l): carries I0/160 at v1 = vpre; l=2u keeps DIBL out of the slope
xn x vlimn v1 vss sg13_lv_nmos w=0.3u l=2u ng=1 ; one finger of the NMOS replica: carries I0/160 at v1 = vag - Vlim
.ends limiter
