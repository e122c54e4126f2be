* tgate: CMOS transmission gate
.subckt tgate a b en enb vdd vss wn=0.3u wp=0.6u lnm=0.13u lpm=0.13u
xmn a en b vss sg13_lv_nmos w={wn} l={lnm} ng=1 ; conducts from vss to about vag; 0.3u keeps the gate (and its charge injection) near 0.5 fF
xmp a enb b vdd sg13_lv_pmos w={wp} l={lpm} ng=1 ; twice the NMOS width for roughly equal strength at vag (lower hole mobility)
.ends tgate
