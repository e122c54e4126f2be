// bist_wrap: bist_ctrl behind one input vector and one output vector, for ngspice's d_cosim.
//
// The Verilator build orders a top module's ports by its own rules, and d_cosim maps its
// nodes to the ports in that order, so the top has exactly one input and one output vector.
// d_cosim gives the first node of its input list to the input vector's MSB, and takes the
// first of its output list from the output vector's MSB: list the nodes in the order below.
//
//   din  [6:0] = clk rst_n sen sdi start sgn thr
//   dout[19:0] = m1_1 m0_1 m1_2 m0_2 m1_3 m0_3 pre1 pre2 pre3 dpol aux run lb tin sel1 sel0
//                cen sdo done pass

module bist_wrap (
    input  wire [6:0]  din,
    output wire [19:0] dout
);

  bist_ctrl u_ctrl (
      .clk  (din[6]),
      .rst_n(din[5]),
      .sen  (din[4]),
      .sdi  (din[3]),
      .start(din[2]),
      .sgn  (din[1]),
      .thr  (din[0]),
      .m1_1 (dout[19]),
      .m0_1 (dout[18]),
      .m1_2 (dout[17]),
      .m0_2 (dout[16]),
      .m1_3 (dout[15]),
      .m0_3 (dout[14]),
      .pre1 (dout[13]),
      .pre2 (dout[12]),
      .pre3 (dout[11]),
      .dpol (dout[10]),
      .aux  (dout[9]),
      .run  (dout[8]),
      .lb   (dout[7]),
      .tin  (dout[6]),
      .sel1 (dout[5]),
      .sel0 (dout[4]),
      .cen  (dout[3]),
      .sdo  (dout[2]),
      .done (dout[1]),
      .pass (dout[0])
  );

endmodule
