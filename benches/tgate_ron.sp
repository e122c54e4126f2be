tgate on-resistance at vag and vcm
.include ../spice/tgate.spice
.param vd=10m
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
* at vag
va1 a1 0 {vdd/2+vd/2}
vb1 b1 0 {vdd/2-vd/2}
x1 a1 b1 en enb vdd 0 tgate
* at vcm
va2 a2 0 {0.35+vd/2}
vb2 b2 0 {0.35-vd/2}
x2 a2 b2 en enb vdd 0 tgate
* at vag, four times the default widths: the size for the largest (1.3 pF) caps
va4 a4 0 {vdd/2+vd/2}
vb4 b4 0 {vdd/2-vd/2}
x4 a4 b4 en enb vdd 0 tgate wn=1.2u wp=2.4u
* at the top of the signal range at vag + 250 mV and the bottom, vcm - 100 mV
va3 a3 0 {vdd/2+0.25+vd/2}
vb3 b3 0 {vdd/2+0.25-vd/2}
x3 a3 b3 en enb vdd 0 tgate
.control
op
let ron_vag_kohm = 10m/(-i(va1))/1e3
let ron_vcm_kohm = 10m/(-i(va2))/1e3
let ron_top_kohm = 10m/(-i(va3))/1e3
let ron_vag_x4_kohm = 10m/(-i(va4))/1e3
print ron_vag_kohm ron_vcm_kohm ron_top_kohm ron_vag_x4_kohm
.endc
.end
