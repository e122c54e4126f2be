bias_start: the bias block's start-up from a supply ramp with no initial condition, six OTAs on its lines
.include ../spice/bias.spice
.include ../spice/ota.spice
* A 1 Tohm shunt on every node, as every whole-IP bench: the OTAs' nodes float between off devices
* while the bias is still dead. abstol 1e-12 and reltol 1e-4: with the configuration's 1 nA and 1e-3
* the iterates on the OTAs' mirror nodes ran away as their cascodes came on, and the run stopped; 1 nA
* of current error is a tenth of the replica's I0 (notes/bias-start-dead-state.md).
.option rshunt=1e12 reltol=1e-4 abstol=1e-12
* Two copies of the block, each with its own supply: a ramps 0 V to vdd in 1 us, b in 1 ms. iref
* ramps with its supply. The DC values are the operating point that the settle is judged against.
.param tra=1u trb=1m
vdda vdda 0 dc {vdd} pwl(0 0 {tra} {vdd})
vddb vddb 0 dc {vdd} pwl(0 0 {trb} {vdd})
ira vdda irefa dc 200n pwl(0 0 {tra} 200n)
irb vddb irefb dc 200n pwl(0 0 {trb} 200n)
* the reference pin and pad (1 pF) as in the whole-IP fixture
xcira irefa 0 cap_cmim w=25.8u l=25.8u
xcirb irefb 0 cap_cmim w=25.8u l=25.8u
xba vdda 0 irefa vbpa vbna vcpa vcna vcma vaga vprea vlimpa vlimna bias
xbb vddb 0 irefb vbpb vbnb vcpb vcnb vcmb vagb vpreb vlimpb vlimnb bias
* the lines' neighbours: the IP's six OTAs (three biquads), each in unity gain at vcm (their
* non-inverting input, as in the biquads) with 1 pF, and
* the wire of vag and vcm to the biquads (as in spice/fumefilter.spice)
xoa1 vdda 0 vcma oa1 oa1 vbpa vbna vcpa vcna ota
xoa2 vdda 0 vcma oa2 oa2 vbpa vbna vcpa vcna ota
xoa3 vdda 0 vcma oa3 oa3 vbpa vbna vcpa vcna ota
xoa4 vdda 0 vcma oa4 oa4 vbpa vbna vcpa vcna ota
xoa5 vdda 0 vcma oa5 oa5 vbpa vbna vcpa vcna ota
xoa6 vdda 0 vcma oa6 oa6 vbpa vbna vcpa vcna ota
xob1 vddb 0 vcmb ob1 ob1 vbpb vbnb vcpb vcnb ota
xob2 vddb 0 vcmb ob2 ob2 vbpb vbnb vcpb vcnb ota
xob3 vddb 0 vcmb ob3 ob3 vbpb vbnb vcpb vcnb ota
xob4 vddb 0 vcmb ob4 ob4 vbpb vbnb vcpb vcnb ota
xob5 vddb 0 vcmb ob5 ob5 vbpb vbnb vcpb vcnb ota
xob6 vddb 0 vcmb ob6 ob6 vbpb vbnb vcpb vcnb ota
xcoa1 oa1 0 cap_cmim w=25.8u l=25.8u
xcoa2 oa2 0 cap_cmim w=25.8u l=25.8u
xcoa3 oa3 0 cap_cmim w=25.8u l=25.8u
xcoa4 oa4 0 cap_cmim w=25.8u l=25.8u
xcoa5 oa5 0 cap_cmim w=25.8u l=25.8u
xcoa6 oa6 0 cap_cmim w=25.8u l=25.8u
xcob1 ob1 0 cap_cmim w=25.8u l=25.8u
xcob2 ob2 0 cap_cmim w=25.8u l=25.8u
xcob3 ob3 0 cap_cmim w=25.8u l=25.8u
xcob4 ob4 0 cap_cmim w=25.8u l=25.8u
xcob5 ob5 0 cap_cmim w=25.8u l=25.8u
xcob6 ob6 0 cap_cmim w=25.8u l=25.8u
xwvaga vaga 0 cparasitic c=10f
xwvcma vcma 0 cparasitic c=10f
xwvagb vagb 0 cparasitic c=10f
xwvcmb vcmb 0 cparasitic c=10f
* guesses near the conducting operating point, so that the DC reference is the working one
.nodeset v(vbpa)={vdd-0.5} v(vcpa)={vdd-0.75} v(vbna)=0.3 v(vcna)=0.55 v(vaga)={vdd/2} v(vcma)=0.35
.nodeset v(vbpb)={vdd-0.5} v(vcpb)={vdd-0.75} v(vbnb)=0.3 v(vcnb)=0.55 v(vagb)={vdd/2} v(vcmb)=0.35
* the ramps' lengths, read back by the post script from the operating point's file
vptra ptra 0 {tra}
vptrb ptrb 0 {trb}
.control
* the operating point that each line must come back to (DC values of the supplies and iref)
op
wrdata bias_start_op.txt v(ptra) v(ptrb) v(vdda) v(vddb) v(vbpa) v(vcpa) v(vbna) v(vcna) v(vaga) v(vcma) v(vprea) v(vbpb) v(vcpb) v(vbnb) v(vcnb) v(vagb) v(vcmb) v(vpreb)
save vdda vddb vbpa vcpa vbna vcna vaga vcma vprea vbpb vcpb vbnb vcnb vagb vcmb vpreb
* from 0 V everywhere (no operating point, no initial condition), to 300 us after the 1 ms ramp
tran 0.1u 1.3m 0 0.5u uic
wrdata bias_start_tran.txt v(vdda) v(vddb) v(vbpa) v(vcpa) v(vbna) v(vcna) v(vaga) v(vcma) v(vprea) v(vbpb) v(vcpb) v(vbnb) v(vcnb) v(vagb) v(vcmb) v(vpreb)
.endc
.end
