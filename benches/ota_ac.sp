ota_ac: OTA open-loop gain, unity-gain frequency, phase margin, output range, supply, settling
.include ../spice/bias.spice
.include ../spice/ota.spice

vdd vdd 0 {vdd}
iref vdd iref 200n
xb vdd 0 iref vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias

* open-loop copies: mid (out at vag), lo (vag - 250 mV), hi (vag + 250 mV); mid has its own supply source
vddm vdd vddm 0
xom vddm 0 vcm innm outm vbp vbn vcp vcn ota
bfm fm 0 v=v(outm)-v(vag)+v(vcm)
lfm fm innm 1e12
cim innm ac 1
clm outm 0 0.3p
xol vdd 0 vcm innl outl vbp vbn vcp vcn ota
bfl fl 0 v=v(outl)-v(vag)+v(vcm)+0.25
lfl fl innl 1e12
cil innl ac 1
cll outl 0 0.3p
xoh vdd 0 vcm innh outh vbp vbn vcp vcn ota
bfh fh 0 v=v(outh)-v(vag)+v(vcm)-0.25
lfh fh innh 1e12
cih innh ac 1
clh outh 0 0.3p
vac ac 0 dc 0 ac 1

* settling, integrator: CF = 2.8 pF from inn to out, 0.3 pF input cap stepped by 0.5 V, 0.1 pF at inn,
* 0.2 pF load; an ideal bench switch resets inn to the level-shifted output (out at vag) until 1 us
xos vdd 0 vcm inns outs vbp vbn vcp vcn ota
cfs inns outs 2.8p
cps inns 0 0.1p
cls outs 0 0.2p
css inns stp 0.3p
vstp stp 0 dc 0 pwl(0 0 2u 0 2.005u 0.5)
bfs fs 0 v=v(outs)-v(vag)+v(vcm)
srs fs inns rst 0 swrst
vrst rst 0 dc 1 pwl(0 1 1u 1 1.005u 0)
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
* settling, unity gain: out = inn, 1.8 pF load, inp stepped from vcm by -50 mV
xou vdd 0 inpu outu outu vbp vbn vcp vcn ota
clu outu 0 1.8p
bpu inpu 0 v=v(vcm)-0.05*v(stpu)
vstpu stpu 0 dc 0 pwl(0 0 2u 0 2.005u 1)

.control
op
let idd_ua = 1e6*i(vddm)
print idd_ua
ac dec 40 0.1 100meg
* open-loop gain A = -v(out)/v(inn) (inn is the inverting input)
let am = -v(outm)/v(innm)
let al = -v(outl)/v(innl)
let ah = -v(outh)/v(innh)
let gm_db = db(am)
let pm_ph = 180 + 180/pi*cph(am)
meas ac dc_gain_db find gm_db at=1
meas ac gain_lo_db find vdb(outl) at=1
meas ac gain_hi_db find vdb(outh) at=1
meas ac ugf_hz when gm_db=0 fall=1
meas ac pm_ol_deg find pm_ph at=ugf_hz
let dc_gain_min_db = dc_gain_db
if gain_lo_db < dc_gain_min_db
  let dc_gain_min_db = gain_lo_db
end
if gain_hi_db < dc_gain_min_db
  let dc_gain_min_db = gain_hi_db
end
print dc_gain_min_db
tran 5n 20u
meas tran vs0 find v(outs) at=1.99u
meas tran vs1 find v(outs) at=5.5u
meas tran vs2 find v(outs) at=19.9u
let settle_int_pct = 100*abs(vs1-vs2)/abs(vs2-vs0)
print settle_int_pct
meas tran vu0 find v(outu) at=1.99u
meas tran vu1 find v(outu) at=5.5u
meas tran vu2 find v(outu) at=19.9u
let settle_ug_pct = 100*abs(vu1-vu2)/abs(vu2-vu0)
print settle_ug_pct
.endc
.end
