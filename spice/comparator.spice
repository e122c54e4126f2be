* comparator: PMOS-input StrongARM latch with its clock gate, input holds and an SR latch.
.subckt comparator vdd vss inp inn cmpclk cen q qb
* ---- clock delay: cmpclk through four inverters, so that the mux and inn's switch open first
xd1p ck1 cmpclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum inverter: a gate delay with its 5 fF load
xd1n ck1 cmpclk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xd2p ck2 ck1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum inverter
xd2n ck2 ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xd3p ck3 ck2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum inverter
xd3n ck3 ck2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xd4p ckd ck3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum inverter: ckd is cmpclk delayed
xd4n ckd ck3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xwck1 ck1 vss cparasitic c=5f ; wiring estimate and the delay's load (ck1 also drives inn's switch)
xwck2 ck2 vss cparasitic c=5f ; wiring estimate and the delay's load
xwck3 ck3 vss cparasitic c=5f ; as xwck2
xwckd ckd vss cparasitic c=5f ; as xwck2
* ---- clock gate: ckb = NAND(ckd, cen), low while evaluating
xgn1 ckb ckd gx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; series pair at 2x: pulls ckb (the tail and 2 reset gates, about 6 fF) low in well under 1 ns
xgn2 gx cen vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; series pair, cen side
xgp1 ckb ckd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel pull-up: reset is not timed, the next window opens 3.9 us later
xgp2 ckb cen vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parallel pull-up: cen = 0 holds reset
* ---- StrongARM
xtail ts ckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; tail switch, not a current limit: a 0.5u-long tail cut the fast_hot kick by 40% but missed 10 ns at slow_cold
xm1 dp inp ts vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; input pair, 10 um2 each: 2.2/sqrt(10)*sqrt(2) = 1.0 mV sigma; 0.5u long for current at slow_cold (Vsg 0.54 V, |Vtp| about 0.5 V)
xm2 dn innl ts vdd sg13_lv_pmos w=20u l=0.5u ng=4 ; input pair, matched to xm1
xm3 outp outn dp vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; latch PMOS, 2 um2 (2.2 mV pair sigma), divided by the pair's gain while dp, dn rise to |Vtp|; 0.5u: at 1u it starved the stack at slow_cold
xm4 outn outp dn vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; latch PMOS, matched to xm3
xm5 outp outn vss vss sg13_lv_nmos w=4u l=1u ng=1 ; latch NMOS, 4 um2 (2.8 mV pair sigma): its current meets the input pair's as outp, outn rise, so its offset reaches the input divided by only about 2.5 (0.5 um2 gave 3.3 mV alone)
xm6 outn outp vss vss sg13_lv_nmos w=4u l=1u ng=1 ; latch NMOS, matched to xm5
xr1 outp ckb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; reset of an output: 3.9 us to do it; 0.3u long: the Vt mismatch of a 0.13u reset moves the instant it lets go (0.7 mV of offset). dp, dn have no reset of their own: they fall through xm3, xm4 to about |Vtp|; with resets there the offset sigma was 1.16 mV against 0.89 without (8 samples), and the decision slower
xr2 outn ckb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; reset of an output
* ---- SR latch
xs1 qb outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; set: outn high pulls qb low against xip2, so q = 1; strong, so that a half-risen outn already flips it
xs2 q outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; reset: outp high pulls q low against xip1
xin1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; latch inverter to q
xip1 q qb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ; long: loses to xs2 at once; still lifts q and an inv_1 input within the window
xin2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; latch inverter to qb
xip2 qb q vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ; long: loses to xs1
* ---- kickback match on inn (doc/design.md, Comparator path)
xtinn inn innl ck1 ck2 vdd vss tgate ; a copy of a mux3 channel (the default tgate), open while cmpclk is high as the channel is: both inputs held alike, and its charge on innl matches the channel's on cmp_in
xcli inp vss cap_cmim w=8.11u l=8.11u ; 100 fF at the gate: the kick's charge comes from here first, so the gates move little and the switches' mismatch matters little
xcln innl vss cap_cmim w=8.11u l=8.11u ; 100 fF, matched to xcli
xwinn innl vss cparasitic c=11f ; as cmp_in: 10 fF of wire and the junctions of the mux's two open default switches (about 0.5 fF each)
* ---- wiring estimates on the StrongARM's inner nodes, which float while it resets or decides: a few
* um of wire each beyond the devices' own junctions, equal on both sides of each pair; 5 fF as on the
* other small logic nodes: with 2 fF the analyzer bench at fast_hot stopped with 'timestep too small'
* where Newton's iterates at outp and outn ran to -4 and 23 V (notes/comparator-inner-loads.md)
xwts ts vss cparasitic c=5f ; tail node: the tail's drain and the pair's sources, a short run
xwdp dp vss cparasitic c=5f ; input-pair drain to its latch PMOS, a short run
xwdn dn vss cparasitic c=5f ; as dp
xwop outp vss cparasitic c=5f ; latch output: four gates, the reset drain and the SR latch's set device
xwon outn vss cparasitic c=5f ; as outp
xwckb ckb vss cparasitic c=5f ; the clock gate's output to the tail and two reset gates
* ---- wiring estimate on the NAND's stack node (alone well under 1 fF; see notes/clkgen-timestep-stall.md)
xwgx gx vss cparasitic c=1f ; kit wire load
* ---- wiring estimates on the SR latch's outputs: q runs to the logic. The latch is regenerative like
* the clock generator's Schmitt triggers, whose bare nodes let the solver's iterates run away
* (notes/clkgen-schmitt-newton.md); a precaution here: no runaway was seen on q itself
xwq q vss cparasitic c=5f ; wiring estimate to the logic
xwqb qb vss cparasitic c=5f ; wiring estimate, the complement's run
.ends comparator
