# clkgen: 'timestep too small' at a phase edge, from nodes joined only by off devices

Cause: the inner node of a series stack (the PMOS pair of a NOR, the NMOS pair of a NAND) floats
while both devices are off. The PSP models (OSDI) add no gmin, so such a node is joined to the
circuit only by off-state conductances and its junctions, well under 1 fF. At large time steps the
matrix is then nearly singular: with KLU the solution turned NaN (`set ngdebug`: "non-convergence,
node xbclk.net1 is nan"; the NaN shows at an unrelated node) and the run stopped with 'timestep too
small'. Seen in benches/clkgen.sp at fast_hot with the new clkgen without its wire loads: at
16.64 us, the gap edge after clk rises, when p2x and e2x begin to float (scratch run, KLU, gear,
reltol 1e-4). The first cut saw the same at phase edges with its decoders, mux3 and the
comparator.

Fix: a kit wire load (cparasitic, 1 fF) on each such node: p1x p2x e1x e2x cmx in clkgen, and the
stack nodes of mux3 and the comparator. With them benches/clkgen.sp runs at tt, slow_cold and
fast_hot with KLU. `.option gmin` does not help (the OSDI PSP model does not take it).

The first cut's benches also ran backward Euler (`.option maxord=1`) and, for comp_offset at
slow_cold, `rshunt=1e9`; benches/clkgen.sp now needs neither.
