bias_ref: bias block alone: reference levels, supply current and the references' recovery from kicks
.include ../spice/bias.spice

vdd vdd 0 {vdd}
iref vdd iref 200n
xb vdd 0 iref vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias

* gate drives: "1" closes the precharge gate; "2" closes the gate onto the reference
.param tr=5n
vga1 ga1 0 pwl(0 {vdd} 20u {vdd} {20u+tr} 0)
vga2 ga2 0 pwl(0 0 20.1u 0 {20.1u+tr} {vdd})
vgb1 gb1 0 pwl(0 {vdd} 40u {vdd} {40u+tr} 0)
vgb2 gb2 0 pwl(0 0 40.1u 0 {40.1u+tr} {vdd})
vgc1 gc1 0 pwl(0 {vdd} 60u {vdd} {60u+tr} 0)
vgc2 gc2 0 pwl(0 0 60.1u 0 {60.1u+tr} {vdd})
vgd1 gd1 0 pwl(0 {vdd} 80u {vdd} {80u+tr} 0)
vgd2 gd2 0 pwl(0 0 80.1u 0 {80.1u+tr} {vdd})
bga1 ga1b 0 v={vdd}-v(ga1)
bga2 ga2b 0 v={vdd}-v(ga2)
bgb1 gb1b 0 v={vdd}-v(gb1)
bgb2 gb2b 0 v={vdd}-v(gb2)
bgc1 gc1b 0 v={vdd}-v(gc1)
bgc2 gc2b 0 v={vdd}-v(gc2)
bgd2 gd2b 0 v={vdd}-v(gd2)

* A: vcm -> vag
xsa1n ka ga1 vcm 0 sg13_lv_nmos w=1u l=0.13u
xsa1p ka ga1b vcm vdd sg13_lv_pmos w=2u l=0.13u
xsa2n ka ga2 vag 0 sg13_lv_nmos w=1u l=0.13u
xsa2p ka ga2b vag vdd sg13_lv_pmos w=2u l=0.13u
xca ka 0 cap_cmim w=23.1u l=23.1u
* B: vag -> vcm
xsb1n kb gb1 vag 0 sg13_lv_nmos w=1u l=0.13u
xsb1p kb gb1b vag vdd sg13_lv_pmos w=2u l=0.13u
xsb2n kb gb2 vcm 0 sg13_lv_nmos w=1u l=0.13u
xsb2p kb gb2b vcm vdd sg13_lv_pmos w=2u l=0.13u
xcb kb 0 cap_cmim w=23.1u l=23.1u
* C: vpre -> vag
xsc1n kc gc1 vpre 0 sg13_lv_nmos w=1u l=0.13u
xsc1p kc gc1b vpre vdd sg13_lv_pmos w=2u l=0.13u
xsc2n kc gc2 vag 0 sg13_lv_nmos w=1u l=0.13u
xsc2p kc gc2b vag vdd sg13_lv_pmos w=2u l=0.13u
xcc kc 0 cap_cmim w=23.1u l=23.1u
* D: vss -> vcm
xsd1n kd gd1 0 0 sg13_lv_nmos w=1u l=0.13u
xsd2n kd gd2 vcm 0 sg13_lv_nmos w=1u l=0.13u
xsd2p kd gd2b vcm vdd sg13_lv_pmos w=2u l=0.13u
xcd kd 0 cap_cmim w=23.1u l=23.1u

.control
tran 10n 86u 0 20n
meas tran vag_v avg v(vag) from=10u to=19u
meas tran vcm_v avg v(vcm) from=10u to=19u
meas tran vpre_v avg v(vpre) from=10u to=19u
meas tran vneg_v avg v(xb.vneg) from=10u to=19u
meas tran idd_a avg i(vdd) from=10u to=19u
let vag_mv = 1000*vag_v
let vag_err_mv = 1000*(vag_v - {vdd}/2)
let vcm_mv = 1000*vcm_v
let vpre_mv = 1000*(vpre_v - vag_v)
let vlimneg_mv = 1000*(vag_v - vneg_v)
let idd_bias_ua = -1e6*idd_a
print vag_mv
print vag_err_mv
print vcm_mv
print vpre_mv
print vlimneg_mv
print idd_bias_ua
meas tran va0 find v(vag) at=20.09u
meas tran va1 find v(vag) at=24.0u
meas tran vb0 find v(vcm) at=40.09u
meas tran vb1 find v(vcm) at=44.0u
meas tran vc0 find v(vag) at=60.09u
meas tran vc1 find v(vag) at=64.0u
meas tran vd0 find v(vcm) at=80.09u
meas tran vd1 find v(vcm) at=84.0u
meas tran vamin min v(vag) from=20.1u to=24u
let dip_vag_mv = 1000*(va0 - vamin)
let kick_vag_mv = 1000*abs(va1 - va0)
let kick_vcm_mv = 1000*abs(vb1 - vb0)
let kick_vag_up_mv = 1000*abs(vc1 - vc0)
let kick_vcm_dn_mv = 1000*abs(vd1 - vd0)
print kick_vag_mv
print kick_vcm_mv
print kick_vag_up_mv
print kick_vcm_dn_mv
print dip_vag_mv
.endc
.end
