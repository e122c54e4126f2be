* comparator: StrongARM latch, SR latch and two capture latches.
*
* The StrongARM evaluates while ck = cmpclk & cen is high and is reset (all four inner nodes at
* vdd, tail off) otherwise: no static current. The NAND SR latch holds the decision while the
* StrongARM resets; q = 1 means inp > inn. Kit latches (sg13g2_dlhq_1) capture q:
*   thr: transparent while cmpclk & pa  (A's window, after p1e falls): 1 when A.v1 is above vag
*   sgn: a latch transparent while cmpclk & pab (G's window, after p2e falls) takes G's decision,
*        and a second latch, transparent while pa, passes it on when G's window has closed
*        (p1 rise) and holds it from p2 rise to the next p1 rise: 1 when G.v1 is above vag.
* The logic reads thr and sgn when p2 falls (lclk), 20-40 ns after clk rise. The sign latch is
* then open again and the StrongARM may still be resolving the new G sample, so sgn comes from
* the second latch, which is closed there and holds the decision of the clock before (the
* one-clock sign latency that design.md gives); thr's latch is closed there too.
* clkgen lowers cmpclk before pa/pab move, so no capture gate opens on the other's decision.
* The outputs are the kit latches' buffered outputs: full logic levels for the logic's bridges.
*
* Offset: the specification allows sigma <= 2 mV. The kit's Pelgrom coefficient for sg13_lv_nmos
* is 3.9 mV um (delvto), 5.5 mV um for a pair; the input pair at 30 um2 each gives 1.0 mV, and
* the latch devices, whose offset is divided by the input pair's gain while the inner nodes
* discharge, are sized to add well under 1 mV. inp and inn sit at vag (0.54 V at slow_cold):
* the input pair runs near weak inversion there, which is slow but gives gain; the decision
* settles within the gap (about 200 ns at slow_cold), see benches/comp_offset.sp.
* Devices: 37 MOS, 5 cparasitic wire loads and 3 kit latches (sg13g2_dlhq_1, 20 MOS each).
.subckt comparator vdd vss inp inn cmpclk cen pa pab sgn thr
* ---- clock gating: ck = cmpclk & cen
xckn1 ckb cmpclk ckx vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair at 2x
xckn2 ckx cen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair
xckp1 ckb cmpclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xckp2 ckb cen vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xckin ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives the tail and 4 reset gates (about 10 fF)
xckip ck ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives the tail and reset gates
* ---- StrongARM
xtail tail ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; tail switch: low drop, so the input pair keeps its Vgs at vag
xm1 dp inp tail vss sg13_lv_nmos w=10u l=3u ng=2 ; input pair, 30 um2: 1.0 mV sigma for the pair
xm2 dn inn tail vss sg13_lv_nmos w=10u l=3u ng=2 ; input pair, matched to xm1
xm3 on op dp vss sg13_lv_nmos w=2u l=1u ng=1 ; latch NMOS, 2 um2: its offset is divided by the input gain
xm4 op on dn vss sg13_lv_nmos w=2u l=1u ng=1 ; latch NMOS, matched to xm3
xm5 on op vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; latch PMOS, 2 um2 (PMOS Pelgrom 2.2 mV um)
xm6 op on vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; latch PMOS, matched to xm5
xr1 on ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; reset of the output node; small, equal on both sides
xr2 op ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; reset of the output node
xr3 dp ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; reset of the input pair's drain: no memory of the last decision
xr4 dn ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; reset of the input pair's drain
* ---- SR latch: on falls when inp > inn and sets q; op falls and resets it; both high holds
xsn1 q on sx1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair; equal loads on on and op
xsn2 sx1 qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair
xsp1 q on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xsp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xsn3 qb op sx2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair, mirror of q's
xsn4 sx2 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair
xsp3 qb op vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xsp4 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
* ---- capture gates: gthr = cmpclk & pa, gsgn = cmpclk & pab
xgtn1 gtb cmpclk gtx vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair
xgtn2 gtx pa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair
xgtp1 gtb cmpclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xgtp2 gtb pa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xgtin gthr gtb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; inverter, minimum: one latch gate
xgtip gthr gtb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; inverter
xgsn1 gsb cmpclk gsx vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair
xgsn2 gsx pab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; NAND series pair
xgsp1 gsb cmpclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xgsp2 gsb pab vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND parallel
xgsin gsgn gsb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; inverter, minimum
xgsip gsgn gsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; inverter
* ---- capture latches (kit)
xlthr thr q gthr vdd vss sg13g2_dlhq_1 ; A's decision, held from p2 rise to the next p1e fall
xlsg1 sg1 q gsgn vdd vss sg13g2_dlhq_1 ; G's decision, taken in G's window
xlsgn sgn sg1 pa vdd vss sg13g2_dlhq_1 ; passed on after G's window, held while the logic reads it
* ---- wiring estimates on the series-stack nodes (kit wire load; alone well under 1 fF)
xwckx ckx vss cparasitic c=1f ; wiring estimate on a stack node
xwsx1 sx1 vss cparasitic c=1f ; wiring estimate on a stack node
xwsx2 sx2 vss cparasitic c=1f ; wiring estimate on a stack node
xwgtx gtx vss cparasitic c=1f ; wiring estimate on a stack node
xwgsx gsx vss cparasitic c=1f ; wiring estimate on a stack node
.ends comparator
