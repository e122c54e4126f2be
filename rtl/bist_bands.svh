// bist_bands.svh: the typical count of each test phase, the centre of its stored band [0.9, 1.1].
// First cut: the counts that the ideal charge equations give (Q of the biquad under test over the
// generator's |v1/v2| at f0, through the ramp's sum of |sin|; doc/design.md). The model's typical
// counts replace them when the model is built; the band compare itself comes with the sequencer.
localparam logic [7:0] TYP_P1 = 8'd38;  // phase 1: BQ2 (Q 0.71) under test, BQ1 (rho 2.2) generates
localparam logic [7:0] TYP_P2 = 8'd96;  // phase 2: BQ3 (Q 1.93) under test, BQ2 (rho 2.57) generates
localparam logic [7:0] TYP_P3 = 8'd49;  // phase 3: BQ1 (Q 0.52) under test, BQ3 (rho 1.2) generates
