// bist_top: all of fumefilter's logic (doc/design.md, Logic interface and Comparator path).

module bist_top (
    input  logic rst_n, sen, sdi, start,
    input  logic q,                       // comparator SR latch: 1 when cmp_in is above vag
    input  logic p1, p2, p1e, p2e,        // clock phases from clkgen
    output logic [20:0] sw1, sw2, sw3,    // switch nets of BQ1..BQ3, in sw_decode's port order
    output logic cen,                     // comparator clock enable
    output logic en1, en2, en3,           // mux: v1 of BQ1..BQ3 onto cmp_in
    output logic t_sin, t_slb, t_spk,     // BQ1's input: filter input, loop-back, vag
    output logic sdo, done, pass
);

  logic lclk;
  assign lclk = ~p2;                      // rises when p2 falls: clk & !p2 with clk high

  logic thr, sgn;
  always_ff @(posedge p2 or negedge rst_n) begin
    if (!rst_n) thr <= 1'b0;
    else        thr <= q;
  end
  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n) sgn <= 1'b0;
    else        sgn <= q;
  end

  logic m1_1, m0_1, m1_2, m0_2, m1_3, m0_3, pre1, pre2, pre3, dpol, aux, run, lb, tin, sel1, sel0;
  bist_ctrl u_ctrl (
      .clk(lclk), .rst_n, .sen, .sdi, .start, .sgn, .thr,
      .m1_1, .m0_1, .m1_2, .m0_2, .m1_3, .m0_3, .pre1, .pre2, .pre3,
      .dpol, .aux, .run, .lb, .tin, .sel1, .sel0, .cen, .sdo, .done, .pass
  );

  sw_decode u_dec1 (.rst_n, .p1, .p2, .p1e, .p2e, .mode({m1_1, m0_1}), .pre(pre1), .dpol, .aux, .run,
      .n_ug1(sw1[20]), .t_cn1(sw1[19]), .t_rv1(sw1[18]), .t_rp1(sw1[17]), .n_r1v(sw1[16]),
      .n_r1s(sw1[15]), .t_lin(sw1[14]), .t_lax(sw1[13]), .t_lvg(sw1[12]), .t_fv2(sw1[11]),
      .t_fvg(sw1[10]), .t_qv1(sw1[9]), .t_qvg(sw1[8]), .t_nv1(sw1[7]), .t_nvg(sw1[6]),
      .t_lim(sw1[5]), .t_bk(sw1[4]), .t_cn2(sw1[3]), .t_rv2(sw1[2]), .n_r2v(sw1[1]), .n_r2s(sw1[0]));
  sw_decode u_dec2 (.rst_n, .p1, .p2, .p1e, .p2e, .mode({m1_2, m0_2}), .pre(pre2), .dpol, .aux, .run,
      .n_ug1(sw2[20]), .t_cn1(sw2[19]), .t_rv1(sw2[18]), .t_rp1(sw2[17]), .n_r1v(sw2[16]),
      .n_r1s(sw2[15]), .t_lin(sw2[14]), .t_lax(sw2[13]), .t_lvg(sw2[12]), .t_fv2(sw2[11]),
      .t_fvg(sw2[10]), .t_qv1(sw2[9]), .t_qvg(sw2[8]), .t_nv1(sw2[7]), .t_nvg(sw2[6]),
      .t_lim(sw2[5]), .t_bk(sw2[4]), .t_cn2(sw2[3]), .t_rv2(sw2[2]), .n_r2v(sw2[1]), .n_r2s(sw2[0]));
  sw_decode u_dec3 (.rst_n, .p1, .p2, .p1e, .p2e, .mode({m1_3, m0_3}), .pre(pre3), .dpol, .aux, .run,
      .n_ug1(sw3[20]), .t_cn1(sw3[19]), .t_rv1(sw3[18]), .t_rp1(sw3[17]), .n_r1v(sw3[16]),
      .n_r1s(sw3[15]), .t_lin(sw3[14]), .t_lax(sw3[13]), .t_lvg(sw3[12]), .t_fv2(sw3[11]),
      .t_fvg(sw3[10]), .t_qv1(sw3[9]), .t_qvg(sw3[8]), .t_nv1(sw3[7]), .t_nvg(sw3[6]),
      .t_lim(sw3[5]), .t_bk(sw3[4]), .t_cn2(sw3[3]), .t_rv2(sw3[2]), .n_r2v(sw3[1]), .n_r2s(sw3[0]));

  // Mux: A's channel while A runs, from the rise of p1 to the rise of p2; G's from the rise of p2
  // to the rise of p1 (mux_decode).
  mux_decode u_mux (.p1, .p2, .sel1, .sel0, .run, .en1, .en2, .en3);
  always_comb begin
    t_sin = ~tin;
    t_slb = lb;
    t_spk = tin & ~lb;
  end

endmodule
