stability: loop gain and phase margin of every feedback amplifier in its feedback network
* Tian's two-injection method, exact for a bilateral break: each loop is broken between y (the
* network's node) and x (the amplifier's input gate) by a source vi (v(x) = v(y) + vi) and a current
* source ii into x. Run 1 drives vi (AC 1): Tv = -v(y)/v(x). Run 2 drives ii (AC 1): Ti = i(vi)/(1 - i(vi)),
* i(vi) being the part of ii that flows on into the network. Then T = (Tv*Ti - 1)/(Tv + Ti + 2);
* the phase margin is 180 deg + arg T where |T| first falls through 1.
* Loops (biases from the bias block fed by a bench 200 nA; OTA inp at vcm):
*   int: integrating phase, CA = 0.22 pF from inn to out, 0.1 pF of switched caps at inn, 0.2 pF load
*   ana: analyzer integrating phase, CA with its bank = 2.5 pF, same 0.1 pF and 0.2 pF
*   ug:  unity gain (reset and the analyzer's phi2), out drives the summing node: 0.1 pF + 0.2 pF load
*   vag, vcm: the reference buffers with their 16 pF decoupling (inputs from bench sources at vdd/2, 7/24 vdd)
* The integrators' DC is set through 1 GOhm from a bench level shifter (out at vag): its pole is at
* 0.7 kHz or lower, three decades under the crossovers.
* Prints pm_NAME_deg and fc_NAME_hz for each loop, and pm_min_deg.
.include ../spice/bias.spice
.include ../spice/ota.spice

.param tinj=0
vdd vdd 0 {vdd}
iref vdd iref 200n
xb vdd 0 iref vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias

* int
xoi vdd 0 vcm xi outi vbp vbn vcp vcn ota
cai yi outi 0.22p
cpi yi 0 0.1p
cli outi 0 0.2p
bdi di 0 v=v(outi)-v(vag)+v(vcm)
rdi di yi 1g
vii xi yi dc 0 ac {1-tinj}
iii 0 xi dc 0 ac {tinj}

* ana
xoa vdd 0 vcm xa outa vbp vbn vcp vcn ota
caa ya outa 2.5p
cpa ya 0 0.1p
cla outa 0 0.2p
bda da 0 v=v(outa)-v(vag)+v(vcm)
rda da ya 1g
via xa ya dc 0 ac {1-tinj}
iia 0 xa dc 0 ac {tinj}

* ug
xou vdd 0 vcm xu yu vbp vbn vcp vcn ota
clu yu 0 0.3p
viu xu yu dc 0 ac {1-tinj}
iiu 0 xu dc 0 ac {tinj}

* vag buffer
vrg rg 0 {vdd/2}
xbg vdd 0 rg yg xg vbp vbn bias_vagbuf
vig xg yg dc 0 ac {1-tinj}
iig 0 xg dc 0 ac {tinj}

* vcm buffer
vrc rc 0 {vdd*7/24}
xbc vdd 0 rc yc xc vbp vbn bias_vcmbuf
vic xc yc dc 0 ac {1-tinj}
iic 0 xc dc 0 ac {tinj}

.control
ac dec 50 100 100meg
let vx_i = v(xi)
let vy_i = v(yi)
let vx_a = v(xa)
let vy_a = v(ya)
let vx_u = v(xu)
let vy_u = v(yu)
let vx_g = v(xg)
let vy_g = v(yg)
let vx_c = v(xc)
let vy_c = v(yc)
alterparam tinj=1
reset
ac dec 50 100 100meg
let pm_min_deg = 360
foreach lp i a u g c
  let tv = -ac1.vy_$lp/ac1.vx_$lp
  let iv = i(vi$lp)
  let ti = iv/(1-iv)
  let t_$lp = (tv*ti - 1)/(tv + ti + 2)
  let tm_$lp = mag(t_$lp)
  let tp_$lp = 180 + 180/pi*cph(t_$lp)
end
meas ac fc_int_hz when tm_i=1 fall=1
meas ac pm_int_deg find tp_i at=fc_int_hz
meas ac fc_ana_hz when tm_a=1 fall=1
meas ac pm_ana_deg find tp_a at=fc_ana_hz
meas ac fc_ug_hz when tm_u=1 fall=1
meas ac pm_ug_deg find tp_u at=fc_ug_hz
meas ac fc_vag_hz when tm_g=1 fall=1
meas ac pm_vag_deg find tp_g at=fc_vag_hz
meas ac fc_vcm_hz when tm_c=1 fall=1
meas ac pm_vcm_deg find tp_c at=fc_vcm_hz
foreach pm pm_int_deg pm_ana_deg pm_ug_deg pm_vag_deg pm_vcm_deg
  if $pm < pm_min_deg
    let pm_min_deg = $pm
  end
end
print pm_min_deg
.endc
.end
