comp_offset: comparator offset behind mux3, toggling as in use, with clkgen
* clk (128 kHz) through a kit buffer drives clkgen; mux3 is in phase 1 (sel = 01): G = v11 during
* pab, A = v13 during pa. G's v1 sits at vag - 150 mV, so every G decision is "below" and the
* comparator alternates between a large input and the A input. A's v1 ramps slowly from
* vag - 10 mV to vag + 10 mV over 40 clocks (0.5 mV a clock). Each v1 comes from a source through
* 20 kOhm (an OTA output in closed loop) with 1 pF of cap_cmim (its integrating cap); vag comes
* through 2 kOhm with 2 pF (the reference buffer and its decoupling). cen = 1.
* One mismatch sample a run (signoff draws it with --samples); the deck only measures:
*   offset_mv   A's input (ramp source minus vag source) at the first threshold decision that
*               reads "above", less half a ramp step: the input at which the decision flips
*   resolve_ns  from cmpclk rise to thr rising, at that decision (the smallest input of the run)
*   sgn_high    sgn at the end (0: G below vag was read as below)
* Start-up: the supplies ramp from 0 in 0.5 us and the transient starts from zero (uic): the
* latches in clkgen and the comparator make the DC operating point ambiguous.
.include ../spice/tgate.spice
.include ../spice/clkgen.spice
.include ../spice/mux3.spice
.include ../spice/comparator.spice
.param tck=7.8125u t0=1u nramp=40 vspan=20m
vdd vdd 0 pwl(0 0 0.5u {vdd})
vddd vddd 0 pwl(0 0 0.5u {vdd})
vclk clks 0 pulse(0 {vdd} {t0} 2n 2n {tck/2-2n} {tck})
xbclk clk clks vdd 0 sg13g2_buf_1
xck vddd 0 clk p1 p1b p2 p2b p1e p1eb p2e p2eb cmpclk pa pab clkgen
* references and the three v1 nodes
vags vags 0 pwl(0 0 0.5u {vdd/2})
rag vags vag 2k
xcag vag 0 cap_cmim w=36.5u l=36.5u
* A: ramp from vag - vspan/2, starting after 3 clocks
vramp ramp vag pwl(0 {-vspan/2} {t0+3*tck} {-vspan/2} {t0+(3+nramp)*tck} {vspan/2})
r13 ramp v13 20k
xc13 v13 0 cap_cmim w=25.8u l=25.8u
vg11 g11 vag -150m
r11 g11 v11 20k
xc11 v11 0 cap_cmim w=25.8u l=25.8u
r12 vag v12 20k
xc12 v12 0 cap_cmim w=25.8u l=25.8u
vsel1 sel1 0 0
vsel0 sel0 0 pwl(0 0 0.5u {vdd})
vcen cen 0 pwl(0 0 0.5u {vdd})
xmux vddd 0 v11 v12 v13 sel1 sel0 pa pab cmp_in mux3
xwcmp cmp_in 0 cparasitic c=10f
xcmp vddd 0 cmp_in vag cmpclk cen pa pab sgn thr comparator
* the logic's bridges: kit inverters as the load of sgn and thr
xlt thrl thr vdd 0 sg13g2_inv_1
xls sgnl sgn vdd 0 sg13g2_inv_1
.control
set noaskquit
tran 15.625n 360u uic
let hv = v(vdd)[length(time)-1]/2
meas tran tflip when v(thr)=$&hv rise=1 td=28u
meas tran vrflip find v(ramp) at=tflip
meas tran vaflip find v(vag) at=tflip
let offset_mv = (vrflip - vaflip - 0.5*20m/40)*1e3
* the cmpclk rise that started that decision: the last one before tflip
let tmark = tflip - 400n
meas tran tcr when v(cmpclk)=$&hv rise=1 td=$&tmark
let resolve_ns = (tflip - tcr)*1e9
let sgn_high = v(sgn)[length(time)-1] gt hv
print offset_mv resolve_ns sgn_high
.endc
.end
