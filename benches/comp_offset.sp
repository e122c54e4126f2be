comp_offset: comparator offset and decision time behind mux3, toggling as in use
* The comparator behind mux3 in phase 1 (G = v11, A = v13), one mismatch sample a run (signoff
* draws it with --samples). Every clock: A's channel from p1 rise to p2 rise with A's decision at
* its end, then G's channel from p2 rise to the next p1 rise with G's decision at its end, as in
* use (doc/design.md, Comparator path).
* Timing (bench sources, legal here: pulse sources with 0.5 ns edges, each through its own kit
* cell, as the real nets come through kit cells): clk period 7.8125 us; the mux enables en3/en3b
* (A) and en1/en1b (G) each through one sg13g2_inv_1 and changing at one instant at p1 rise and p2
* rise; cmpclk through an sg13g2_buf_1, high for tw before each channel change (the decision
* window: early phase's fall to the other phase's rise), falling as the channel changes. tw is the
* shortest window clkgen gives: 8 ns at 1.32 V (fast_hot), else 10 ns, the decision time that
* slow_cold must meet. cen through an sg13g2_inv_1. q and qb each load an sg13g2_inv_1 (a logic input).
* Sources: each v1 is an ideal source through 20 kOhm with 1 pF of cap_cmim (an OTA output in
* closed loop with its integrating cap); vag is vdd/2 through 40 kOhm with 16 pF of cap_cmim (the
* reference buffer, tau 0.64 us, and its decoupling). G sits at vag + 150 mV, so every G decision
* reads 1 and every A decision below the threshold toggles the comparator's state. A ramps from
* vag - vspan/2 to vag + vspan/2, one step (vspan/nramp = 0.5 mV) a clock, after nlead clocks.
* Figures:
*   offset_mv    A's input (ramp source less vag source) at the first A decision that reads 1, less
*                half a step: the input at which the threshold decision flips
*   resolve_ns   cmpclk rise (half vdd) to q within 10 % of vss and qb within 10 % of vdd (the later),
*                at the last A decision that reads 0
*                (the one next to the flip: its input lies within one step, 0.5 mV, of the threshold)
*   g_errors     G decisions that did not read 1 over the ramp (0 expected)
*   kick_v1_mv   peak-to-peak of A's v1 node (v13) over the flip's decision window: kickback into
*                the integrator's output through the mux switch
*   kick_vag_mv  peak-to-peak of vag over the same window
* q is read 1 us after each channel change (the logic samples it at the change; the SR latch holds it).
* A run that does not reach its end, finds no flip within the ramp, or flips at its first step
* prints 1e6 for every figure and says why.
* Tolerance: the deck sets reltol 1e-4 and the default chgtol (1e-14) over the configuration's
* looser whole-IP setting. A decision on 0.5 mV of 600 mV is below a relative tolerance of 1e-3: at
* reltol 1e-3 the nominal tt offset of an earlier sizing read -11.25 mV, at 1e-4 and 1e-5 both
* -3.25 mV (notes/comparator-reltol.md).
* Length: 51 clocks (400 us), about 20 CPU s a run at tt.
.option reltol=1e-4 chgtol=1e-14
.include ../spice/tgate.spice
.include ../spice/mux3.spice
.include ../spice/comparator.spice
.param tck=7.8125u tc0=1u nlead=2 nramp=48 vspan=24m tr=0.5n
.param tw={vdd > 1.25 ? 8n : 10n}
.param tstop={tc0 + (nlead + nramp + 1)*tck + 2u}
vdd vdd 0 {vdd}
* constants read back by the control section
vptw ptw 0 {tw}
vptck ptck 0 {tck}
vptc0 ptc0 0 {tc0}
vpnl pnl 0 {nlead}
vpnr pnr 0 {nramp}
vpsp psp 0 {vspan}
vpts pts 0 {tstop}
* vag: the buffered reference and its decoupling
vags vags 0 {vdd/2}
rag vags vag 40k
xcag1 vag 0 cap_cmim w=51.7u l=51.7u
xcag2 vag 0 cap_cmim w=51.7u l=51.7u
xcag3 vag 0 cap_cmim w=51.7u l=51.7u
xcag4 vag 0 cap_cmim w=51.7u l=51.7u
* A's v1: ramp, one step a clock from the first A decision after nlead clocks
vramp ramp vags pwl(0 {-vspan/2} {tc0 + nlead*tck + tck/2 - tw} {-vspan/2}
+ {tc0 + (nlead + nramp)*tck + tck/2 - tw} {vspan/2})
r13 ramp v13 20k
xc13 v13 0 cap_cmim w=25.8u l=25.8u
* G's v1 far above vag; the third input at vag with its channel off
vg11 g11 vags 150m
r11 g11 v11 20k
xc11 v11 0 cap_cmim w=25.8u l=25.8u
r12 vags v12 20k
xc12 v12 0 cap_cmim w=25.8u l=25.8u
* mux enables: A's channel high from p1 rise (tc0 + k tck) to p2 rise, G's the other half
vpa pa_s 0 pulse(0 {vdd} {tc0 - tr/2} {tr} {tr} {tck/2 - tr} {tck})
vpab pab_s 0 pulse({vdd} 0 {tc0 - tr/2} {tr} {tr} {tck/2 - tr} {tck})
xien3 en3 pab_s vdd 0 sg13g2_inv_1
xien3b en3b pa_s vdd 0 sg13g2_inv_1
xien1 en1 pa_s vdd 0 sg13g2_inv_1
xien1b en1b pab_s vdd 0 sg13g2_inv_1
vhi hi_s 0 {vdd}
vlo lo_s 0 0
xien2 en2 hi_s vdd 0 sg13g2_inv_1
xien2b en2b lo_s vdd 0 sg13g2_inv_1
xicen cen lo_s vdd 0 sg13g2_inv_1
* cmpclk: high for tw before each channel change
vck ck_s 0 pulse(0 {vdd} {tc0 + tck/2 - tw - tr/2} {tr} {tr} {tw - tr} {tck/2})
xbck cmpclk ck_s vdd 0 sg13g2_buf_1
* the device under test
xmux vdd 0 v11 v12 v13 en1 en1b en2 en2b en3 en3b cmpclk cmp_in mux3
xwcmp cmp_in 0 cparasitic c=10f
xcmp vdd 0 cmp_in vag cmpclk cen q qb comparator
xlq ql q vdd 0 sg13g2_inv_1
xlqb qbl qb vdd 0 sg13g2_inv_1
.control
set noaskquit
op
let tstopv = v(pts)
tran 1n $&tstopv 0 200n
let tw = v(ptw)[0]
let tck = v(ptck)[0]
let tc0 = v(ptc0)[0]
let nlead = v(pnl)[0]
let nramp = v(pnr)[0]
let vspan = v(psp)[0]
let tstop = v(pts)[0]
let step = vspan/nramp
let vd = v(vdd)[0]
let hv = vd/2
let lo = vd/10
let bad = 0
if time[length(time)-1] lt tstop - 1n
  echo comp_offset: FAILED, the run stopped at $&time[length(time)-1] s
  let bad = 1
end
let kflip = -1
let gerr = 0
let k = 0
if bad eq 0
  dowhile k le nramp
    let ta = tc0 + (nlead + k)*tck + tck/2 + 1u
    let tg = ta + tck/2
    meas tran qa find v(q) at=$&ta
    meas tran qg find v(q) at=$&tg
    if qg lt hv
      let gerr = gerr + 1
    end
    if qa gt hv
      if kflip lt 0
        let kflip = k
      end
    end
    let k = k + 1
  end
  if kflip lt 1
    echo comp_offset: FAILED, no flip within the ramp or a flip at its first step (kflip = $&kflip)
    let bad = 1
  end
end
if bad eq 0
  let offset_mv = (-vspan/2 + kflip*step - step/2)*1e3
  let tcr = tc0 + (nlead + kflip - 1)*tck + tck/2 - tw - 2n
  let tend = tcr + tw + 2n
  meas tran tckr when v(cmpclk)=$&hv rise=1 from=$&tcr to=$&tend
  let hi = vd - lo
  meas tran tqf when v(q)=$&lo fall=1 from=$&tcr to=$&tend
  meas tran tqbr when v(qb)=$&hi rise=1 from=$&tcr to=$&tend
  let tset = tqf
  if tqbr gt tqf
    let tset = tqbr
  end
  let resolve_ns = (tset - tckr)*1e9
  let twa = tc0 + (nlead + kflip)*tck + tck/2 - tw - 2n
  let twb = twa + tw + 2n
  meas tran v1max max v(v13) from=$&twa to=$&twb
  meas tran v1min min v(v13) from=$&twa to=$&twb
  meas tran agmax max v(vag) from=$&twa to=$&twb
  meas tran agmin min v(vag) from=$&twa to=$&twb
  let kick_v1_mv = (v1max - v1min)*1e3
  let kick_vag_mv = (agmax - agmin)*1e3
  let g_errors = gerr
else
  let offset_mv = 1e6
  let resolve_ns = 1e6
  let g_errors = 1e6
  let kick_v1_mv = 1e6
  let kick_vag_mv = 1e6
end
print offset_mv resolve_ns g_errors kick_v1_mv kick_vag_mv
.endc
.end
