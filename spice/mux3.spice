* mux3: the comparator's input mux, three transmission gates onto cmp_in, held while cmpclk is high.
.subckt mux3 vdd vss v11 v12 v13 en1 en1b en2 en2b en3 en3b cmpclk cmp_in
xick ckn cmpclk vdd vss sg13g2_inv_1 ; !cmpclk for the three NAND2s
xg1 g1 en1b cmpclk vdd vss sg13g2_nor2_1 ; g1 = en1 & !cmpclk
xh1 g1b en1 ckn vdd vss sg13g2_nand2_1 ; g1b = !(en1 & !cmpclk)
xg2 g2 en2b cmpclk vdd vss sg13g2_nor2_1 ; as channel 1
xh2 g2b en2 ckn vdd vss sg13g2_nand2_1 ; as channel 1
xg3 g3 en3b cmpclk vdd vss sg13g2_nor2_1 ; as channel 1
xh3 g3b en3 ckn vdd vss sg13g2_nand2_1 ; as channel 1
xt1 v11 cmp_in g1 g1b vdd vss tgate ; BQ1.v1 onto cmp_in. The default (smallest) tgate: it opens onto the analyzer's open-loop output, and its charge there, unmatched by the inn copy's on vag, is offset: 1.91 mV sigma with this size, 4 of 6 samples beyond +-7 mV at 4x (comp_offset at tt; doc/design.md, Comparator path)
xt2 v12 cmp_in g2 g2b vdd vss tgate ; BQ2.v1 onto cmp_in; as xt1
xt3 v13 cmp_in g3 g3b vdd vss tgate ; BQ3.v1 onto cmp_in; as xt1
* wiring estimates on the local gate nets: 5 fF, as on the clock generator's small logic nodes; with
* 2 fF the iterates at a cmpclk edge ran away to -6 V at ckn (notes/clkgen-schmitt-newton.md)
xwck ckn vss cparasitic c=5f ; wiring estimate: a few um and the gates it drives
xwg1 g1 vss cparasitic c=5f ; as xwck
xwg1b g1b vss cparasitic c=5f ; as xwck
xwg2 g2 vss cparasitic c=5f ; as xwck
xwg2b g2b vss cparasitic c=5f ; as xwck
xwg3 g3 vss cparasitic c=5f ; as xwck
xwg3b g3b vss cparasitic c=5f ; as xwck
.ends mux3
