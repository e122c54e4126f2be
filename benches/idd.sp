* idd: whole IP in filter mode with an idle input (at vag), supply current averaged over whole clock
* periods of a transient, the reference current included (architecture, idd).
.param tclk0 = 2u
.include ../spice/fumefilter.spice
.include ../spice/biquad_lq.spice
.include ../spice/biquad_hq.spice
.include ../spice/bist_logic.spice
.include fixture.inc
vin in_src vag dc 0
vrst rst_src 0 pwl(0 0 {tclk0 + 2 * 7.8125u + 20n} 0 {tclk0 + 2 * 7.8125u + 22n} {vdd})
vsen sen_src 0 dc 0
vsdi sdi_src 0 dc 0
vsta start_src 0 dc 0
.save i(vdd) v(out) v(vag)
.control
tran 20n 300u 0 100n
meas tran iavg avg i(vdd) from=127u to=283.25u
let idd_ua = -iavg * 1e6
meas tran vag_v avg v(vag) from=127u to=283.25u
print idd_ua vag_v
.endc
.end
