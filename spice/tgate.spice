* tgate: CMOS transmission gate, the switch of every SC branch, the mux and the references.
* Conducts between a and b while en is high (enb low). Sized per use through its parameters;
* the default is the small switch of the 25-50 fF branch caps. benches/tgate_ron.sp checks the
* on-resistance at vag and vcm at slow_cold, where body effect narrows the overlap of the two
* devices. The channel lengths are lnm and lpm: ngspice reads a parameter named ln as its
* logarithm function. Bodies go to the rails (no well of its own): body effect is part of the figure.
.subckt tgate a b en enb vdd vss wn=0.3u wp=0.6u lnm=0.13u lpm=0.13u
xmn a en b vss sg13_lv_nmos w={wn} l={lnm} ng=1 ; conducts from vss to about vag; 0.3u keeps the gate (and its charge injection) near 0.5 fF
xmp a enb b vdd sg13_lv_pmos w={wp} l={lpm} ng=1 ; twice the NMOS width for roughly equal strength at vag (lower hole mobility)
.ends tgate
