* limiter: the oscillator's amplitude limiter, a PMOS and an NMOS clamp
.subckt limiter v1 x vlimp vlimn vdd vss
xp x vlimp v1 vdd sg13_lv_pmos w=0.3u l=2u ng=1 ; one finger of the PMOS replica (same w, l): carries I0/160 at v1 = vpre; l=2u keeps DIBL out of the slope
xn x vlimn v1 vss sg13_lv_nmos w=0.3u l=2u ng=1 ; one finger of the NMOS replica: carries I0/160 at v1 = vag - Vlim
.ends limiter
