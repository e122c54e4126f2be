* idd: whole IP in filter mode with an idle input (at vag), supply current averaged over whole clock
.param tclk0 = 4u
.include ../spice/fumefilter.spice
.include ../spice/biquad_lq.spice
.include ../spice/biquad_hq.spice
.include ../spice/swdrv.spice
.include ../spice/bist_logic.spice
.include fixture.inc
* KLU and a 1 Tohm shunt on every node, as every whole-IP bench (scripts/ngrun.py)
.option klu rshunt=1e12
vin in_src vag dc 0
vrst rst_src 0 pwl(0 0 {tclk0 + 2 * 7.8125u + 20n} 0 {tclk0 + 2 * 7.8125u + 22n} {vdd})
vsen sen_src 0 dc 0
vsdi sdi_src 0 dc 0
vsta start_src 0 dc 0
* integrators preset at rest: an SC integrator has no DC path (notes/whole-ip-operating-point.md)
.ic v(xdut.v1_1)={vdd/2} v(xdut.xbq1.a1)={vdd/2} v(xdut.xbq1.s1)={7*vdd/24}
.ic v(xdut.v2_1)={vdd/2} v(xdut.xbq1.a2)={vdd/2} v(xdut.xbq1.s2)={7*vdd/24}
.ic v(xdut.v1_2)={vdd/2} v(xdut.xbq2.a1)={vdd/2} v(xdut.xbq2.s1)={7*vdd/24}
.ic v(xdut.v2_2)={vdd/2} v(xdut.xbq2.a2)={vdd/2} v(xdut.xbq2.s2)={7*vdd/24}
.ic v(xdut.v1_3)={vdd/2} v(xdut.xbq3.a1)={vdd/2} v(xdut.xbq3.s1)={7*vdd/24}
.ic v(out)={vdd/2} v(xdut.xbq3.a2)={vdd/2} v(xdut.xbq3.s2)={7*vdd/24}
.save i(vdd) v(out) v(vag)
.control
tran 20n 302u 0 500n
meas tran iavg avg i(vdd) from=129u to=285.25u
let idd_ua = -iavg * 1e6
meas tran vag_v avg v(vag) from=129u to=285.25u
print idd_ua vag_v
* CPU time of the run for its cost per clock (benches/cost_post.py reads it from the log)
rusage all
.endc
.end
