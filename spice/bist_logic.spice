* bist_logic: the BIST controller (rtl/bist_ctrl.sv) in ngspice, through d_cosim and Verilator.
* Build the library first: scripts/build_logic.sh makes build/logic/bist_wrap.so.
* Inputs reach the logic through adc_bridges at vdd/2; outputs leave through dac_bridges
* (0 and vdd, 1 ns edges), each into a kit sg13g2_buf_1 so that the analog sees CMOS edges.
* Kit cells used: sg13g2_buf_1 (20 instances).
* The bridges are referred to node 0: vss must be the bench's ground.
* The d_cosim library path is written with $ROOT. signoff replaces it by the project's root in a
* plain deck and in every file the deck includes (also through a parent level); a command bench
* gets this file unchanged and must replace $ROOT itself. A library that fails to load is only a
* message in plain ngspice (outputs stay 0); signoff voids such a run.

.subckt bist_logic vdd vss clk rst_n sen sdi start sgn thr m1_1 m0_1 m1_2 m0_2 m1_3 m0_3
+ pre1 pre2 pre3 dpol aux run lb tin sel1 sel0 cen sdo done pass

* Inputs: one comparator each at vdd/2 (in_low = in_high), no delay.
aib [clk rst_n sen sdi start sgn thr] [d_clk d_rst_n d_sen d_sdi d_start d_sgn d_thr] bist_in
.model bist_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* The logic. Node order: MSB first, as rtl/bist_wrap.v lists its vectors.
alogic [d_clk d_rst_n d_sen d_sdi d_start d_sgn d_thr]
+ [d_m1_1 d_m0_1 d_m1_2 d_m0_2 d_m1_3 d_m0_3 d_pre1 d_pre2 d_pre3 d_dpol d_aux d_run d_lb d_tin
+  d_sel1 d_sel0 d_cen d_sdo d_done d_pass] bist_cosim
.model bist_cosim d_cosim simulation="$ROOT/build/logic/bist_wrap.so"

* Outputs: 0 / vdd with 1 ns edges into the kit buffers' inputs.
aob [d_m1_1 d_m0_1 d_m1_2 d_m0_2 d_m1_3 d_m0_3 d_pre1 d_pre2 d_pre3 d_dpol d_aux d_run d_lb d_tin
+  d_sel1 d_sel0 d_cen d_sdo d_done d_pass]
+ [b_m1_1 b_m0_1 b_m1_2 b_m0_2 b_m1_3 b_m0_3 b_pre1 b_pre2 b_pre3 b_dpol b_aux b_run b_lb b_tin
+  b_sel1 b_sel0 b_cen b_sdo b_done b_pass] bist_out
.model bist_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* Kit buffers: real CMOS edges and drive on every output.
xb_m1_1 m1_1 b_m1_1 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_m0_1 m0_1 b_m0_1 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_m1_2 m1_2 b_m1_2 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_m0_2 m0_2 b_m0_2 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_m1_3 m1_3 b_m1_3 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_m0_3 m0_3 b_m0_3 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_pre1 pre1 b_pre1 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_pre2 pre2 b_pre2 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_pre3 pre3 b_pre3 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_dpol dpol b_dpol vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_aux  aux  b_aux  vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_run  run  b_run  vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_lb   lb   b_lb   vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_tin  tin  b_tin  vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_sel1 sel1 b_sel1 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_sel0 sel0 b_sel0 vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_cen  cen  b_cen  vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_sdo  sdo  b_sdo  vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_done done b_done vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog
xb_pass pass b_pass vdd vss sg13g2_buf_1 ; kit buffer: CMOS edges and drive into the analog

.ends bist_logic
