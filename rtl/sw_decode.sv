// sw_decode: the switch decode of one biquad (doc/design.md, Control nets).

module sw_decode (
    input  logic       rst_n,
    input  logic       p1, p2, p1e, p2e,   // clock phases from clkgen
    input  logic [1:0] mode,               // 00 filter, 01 oscillator, 10 analyzer, 11 reset
    input  logic       pre,                // reset to vpre (the generator) instead of vag
    input  logic       dpol,               // analyzer: sample in phi2 (1) or phi1 (0)
    input  logic       aux,                // analyzer: sample the ramp input instead of in
    input  logic       run,                // analyzer: sample at all
    output logic       n_ug1, t_cn1, t_rv1, t_rp1, n_r1v, n_r1s,
    output logic       t_lin, t_lax, t_lvg, t_fv2, t_fvg, t_qv1, t_qvg, t_nv1, t_nvg,
    output logic       t_lim, t_bk, t_cn2, t_rv2, n_r2v, n_r2s
);

  logic rl, runl;
  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n) begin
      rl   <= 1'b0;
      runl <= 1'b0;
    end else begin
      rl   <= (mode == 2'b11);
      runl <= run;
    end
  end

  logic f, o, a, r, fo, rr, nr, samp_in, samp_vg;
  always_comb begin
    f  = (mode == 2'b00);
    o  = (mode == 2'b01);
    a  = (mode == 2'b10);
    r  = (mode == 2'b11);
    fo = f | o;
    rr = r & rl;                     // both the register and the p1 copy in reset
    nr = ~r & ~rl;                   // both out of reset
    samp_in = dpol ? p2 : p1;        // analyzer: the phase in which the input plate samples
    samp_vg = dpol ? p1 : p2;        // analyzer: the phase in which it returns to vag

    // Analyzer: CDS while it runs (OTA1 in unity gain in phi2, CA reconnected from the rise of
    // p1 and opened at the fall of p1e, a lead before the mux lets go of A.v1 at the fall of p1);
    // idle while it holds (CA on v1, OTA1 out of unity gain: nothing switches on s1 or a1).
    n_ug1 = rr | (a & runl & p2e);
    t_cn1 = (nr & fo) | (nr & a & (p1e | ~runl));
    t_rv1 = rr & ~pre;
    t_rp1 = rr & pre;
    n_r1v = (fo & p2e) | r;
    n_r1s = (fo & p1e) | a;
    t_lin = (f & p2) | (a & run & ~aux & samp_in);
    t_lax = a & run & aux & samp_in;
    t_lvg = (f & p1) | o | r | (a & ~run) | (a & run & samp_vg);
    t_fv2 = fo & p1;
    t_fvg = ~fo | p2;
    t_qv1 = f & p1;
    t_qvg = ~f | p2;
    t_nv1 = o & p2;
    t_nvg = ~o | p1;
    t_lim = o;
    t_bk  = a;
    t_cn2 = nr & fo;
    t_rv2 = rr | a;
    n_r2v = (fo & p1e) | r | a;
    n_r2s = fo & p2e;
  end

endmodule
