logic_demo: the BIST logic alone through d_cosim, one phase from plain sources
* Shifts in the configuration 0b01_10_00_01 (phase 1: BQ1 oscillator, BQ2 filter,
* BQ3 analyzer), starts a phase, drives sgn with a 128-clock square wave and thr so that it
* rises 90 clocks into the ramp, and reads the count back on sdo.
* Timing (clock k rises at (k + 1/2) T; the sources change at the clock falls k T):
*   rst_n rises at 1 T; sen high 2..10 T with sdi MSB first; start high 12..13 T
*   expected: reset from clock 12 to 16, trip 16..30 (thr 1 from 30 T to 40 T),
*   sgn rises at 64 T + n 128 T, dsign two clocks later: settle 30..193 (S = 1), integrate 193..321,
*   ramp 321..411 (thr rises at 411 T): count 90; sen high 545..553 T reads it back.
* Prints: reset_clocks trip_clocks settle_clocks integrate_clocks ramp_clocks count, tco_ns
* (clk to a buffered output, both at vdd/2), vsup, and bridge_high_v and done_high_v: the
* high level of a dac bridge and of its buffered output at the end (they follow vdd).

.include ../spice/bist_logic.spice

.param T=7.8125u

vdd vdd 0 {vdd}

* Clock: 128 kHz, 2 ns edges, falls at k T and rises at (k + 1/2) T, through a kit buffer.
vclk clk_src 0 PWL(0 {vdd} 2n 0 {T/2} 0 {T/2+2n} {vdd} {T} {vdd}) r=0
xclkbuf clk clk_src vdd 0 sg13g2_buf_1

vrst  rst_n 0 PWL(0 0 {1*T} 0 {1*T+2n} {vdd})
vsen  sen   0 PWL(0 0 {2*T} 0 {2*T+2n} {vdd} {10*T} {vdd} {10*T+2n} 0
+                 {545*T} 0 {545*T+2n} {vdd} {553*T} {vdd} {553*T+2n} 0)
* sdi: 0 1 1 0 0 0 0 1, bit j valid from (2+j) T to (3+j) T
vsdi  sdi   0 PWL(0 0 {3*T} 0 {3*T+2n} {vdd} {5*T} {vdd} {5*T+2n} 0
+                 {9*T} 0 {9*T+2n} {vdd} {10*T} {vdd} {10*T+2n} 0)
vstart start 0 PWL(0 0 {12*T} 0 {12*T+2n} {vdd} {13*T} {vdd} {13*T+2n} 0)
vsgn  sgn   0 PULSE(0 {vdd} {64*T} 2n 2n {64*T-2n} {128*T})
vthr  thr   0 PWL(0 0 {30*T} 0 {30*T+2n} {vdd} {40*T} {vdd} {40*T+2n} 0
+                 {411*T} 0 {411*T+2n} {vdd})

xlogic vdd 0 clk rst_n sen sdi start sgn thr m1_1 m0_1 m1_2 m0_2 m1_3 m0_3
+ pre1 pre2 pre3 dpol aux run lb tin sel1 sel0 cen sdo done pass bist_logic

* Light loads on the outputs, as a decoder's gate inputs.
cl_m1_1 m1_1 0 2f
cl_run  run  0 2f
cl_aux  aux  0 2f
cl_done done 0 2f
cl_sdo  sdo  0 2f

.control
save v(vdd) v(clk) v(m1_1) v(run) v(aux) v(done) v(sdo) v(xlogic.b_done)
tran 1u 4.34m
let tclk = 7.8125u
meas tran vsup FIND v(vdd) AT=1u
let vh = vsup/2
meas tran t_rst_on  WHEN v(m1_1)=$&vh RISE=1
meas tran t_rst_off WHEN v(m1_1)=$&vh FALL=1
meas tran t_run_1   WHEN v(run)=$&vh RISE=1
meas tran t_hold    WHEN v(run)=$&vh FALL=1
meas tran t_run_2   WHEN v(run)=$&vh RISE=2
meas tran t_aux_2   WHEN v(aux)=$&vh RISE=2
meas tran t_done    WHEN v(done)=$&vh RISE=1
let reset_clocks = (t_rst_off - t_rst_on)/tclk
let trip_clocks = (t_hold - t_run_1)/tclk
let settle_clocks = (t_run_2 - t_hold)/tclk
let integrate_clocks = (t_aux_2 - t_run_2)/tclk
let ramp_clocks = (t_done - t_aux_2)/tclk
* Clock to output: clk at vdd/2 (rise of clock 16) to run at vdd/2.
meas tran t_clk_16 WHEN v(clk)=$&vh RISE=17
let tco_ns = (t_run_1 - t_clk_16)*1e9
* sdo_K: sdo at the rise of clock K (rise number K + 1), where clk crosses vdd/2, before the
* logic's outputs move; clocks 545..552 carry the count MSB first.
meas tran sdo_545 FIND v(sdo) WHEN v(clk)=$&vh RISE=546
meas tran sdo_546 FIND v(sdo) WHEN v(clk)=$&vh RISE=547
meas tran sdo_547 FIND v(sdo) WHEN v(clk)=$&vh RISE=548
meas tran sdo_548 FIND v(sdo) WHEN v(clk)=$&vh RISE=549
meas tran sdo_549 FIND v(sdo) WHEN v(clk)=$&vh RISE=550
meas tran sdo_550 FIND v(sdo) WHEN v(clk)=$&vh RISE=551
meas tran sdo_551 FIND v(sdo) WHEN v(clk)=$&vh RISE=552
meas tran sdo_552 FIND v(sdo) WHEN v(clk)=$&vh RISE=553
let count = 128*(sdo_545 gt vh) + 64*(sdo_546 gt vh) + 32*(sdo_547 gt vh) + 16*(sdo_548 gt vh)
let count = count + 8*(sdo_549 gt vh) + 4*(sdo_550 gt vh) + 2*(sdo_551 gt vh) + (sdo_552 gt vh)
meas tran bridge_high_v FIND v(xlogic.b_done) AT=4.34m
meas tran done_high_v FIND v(done) AT=4.34m
echo "reset_clocks = $&reset_clocks"
echo "trip_clocks = $&trip_clocks"
echo "settle_clocks = $&settle_clocks"
echo "integrate_clocks = $&integrate_clocks"
echo "ramp_clocks = $&ramp_clocks"
echo "count = $&count"
echo "tco_ns = $&tco_ns"
.endc

.end
