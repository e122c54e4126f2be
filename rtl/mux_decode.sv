// mux_decode: the comparator mux's channel enables (doc/design.md, Comparator path).

module mux_decode (
    input  logic p1, p2,            // clock phases from clkgen
    input  logic sel1, sel0,        // phase index (00 idle: no channel)
    input  logic run,               // the analyzer runs (registered on lclk, in the gap after p2)
    output logic en1, en2, en3      // v1 of BQ1..BQ3 onto cmp_in
);

  logic pa, pr, ph1, ph2, ph3;
  always_latch begin
    if (p1 | p2) pa = p1;
  end
  always_comb begin
    ph1 = ~sel1 & sel0;
    ph2 = sel1 & ~sel0;
    ph3 = sel1 & sel0;
    pr  = pa & run;
    en1 = (~pa & ph1) | (pr & ph2);
    en2 = (~pa & ph2) | (pr & ph3);
    en3 = (~pa & ph3) | (pr & ph1);
  end

endmodule
