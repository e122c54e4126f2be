limiter I-V: one clamp pair at the replica's gate bias
.include ../spice/limiter.spice
vdd vdd 0 {vdd}
iref vdd iref_pin dc 200n
xbias vdd 0 iref_pin vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias
xlim v1 x vlimp vlimn vdd 0 limiter
vv1 v1 vag dc 0
vx x vag dc 0
.control
op
let vlim = v(vpre) - v(vag)
let vlim_mv = vlim * 1e3
print vlim_mv
let vlim30 = vlim - 0.03
let vneg = -vlim
let vneg30 = vneg + 0.03
set vt = $&vlim
set vt30 = $&vlim30
set vb = $&vneg
set vb30 = $&vneg30
dc vv1 -0.25 0.25 1m
* current from v1 into the limiter (toward x): the source's own current is into its + node
let ilim = -i(vv1)
wrdata limiter_iv.txt ilim
meas dc i_top find ilim at=$vt
meas dc i_top30 find ilim at=$vt30
meas dc i_bot find ilim at=$vb
meas dc i_bot30 find ilim at=$vb30
let i_top_pa = i_top * 1e12
let i_bot_pa = -i_bot * 1e12
let ut_top_mv = 30 / ln(i_top / i_top30)
let ut_bot_mv = 30 / ln(i_bot / i_bot30)
print i_top_pa i_bot_pa ut_top_mv ut_bot_mv
.endc
.end
