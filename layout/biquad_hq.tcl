# biquad_hq: Magic script that draws BQ3 (spice/biquad_hq.spice) from the kit's device generators.
#
# Run by `make layout` (magic -dnull -noconsole -rcfile <kit magicrc> layout/biquad_hq.tcl) in
# build/layout/; writes biquad_hq.gds there. Plan, left to right:
#   - two transistor rows, NMOS below and PMOS above, every device drawn as single fingers so that
#     matched pairs interleave (ABBA); below each row a channel of Metal3 tracks that takes the
#     sources and drains down on Metal2, above it a channel that takes the gates up on Metal2;
#   - vertical Metal4 spines join the tracks of one net in several channels (near the net's devices;
#     those of the capacitor nets in a band between the rows and the array);
#   - the capacitor array: unit cap_cmim in an 11 x 9 common-centroid core inside a ring of dummies,
#     each unit's plates taken down on Metal4 to a channel of Metal3 tracks under its row.
# Every port is labelled on its spine (Metal4) or its track (Metal3) in this top cell.

# ---- OTA device sizes (spice/ota.spice, read by eye; re-read it before a final run) ----
# name {w_total l fingers}: each finger is drawn as its own device of width w_total / fingers
array set ota {
  mtail {5   4  5}
  mp1   {8   2  2}
  mp2   {8   2  2}
  mn1   {6  12  4}
  mn2   {6  12  4}
  mn3   {12  3  2}
  mn4   {12  3  2}
  mp3   {0.5 2  1}
  mp4   {0.5 2  1}
  mp5   {4   1  1}
  mp6   {4   1  1}
}
# the OTAs' output compensation, now in the biquad's netlist (xcc1 switched to vss, xcc2), w l
set cc {10 10}

# ---- capacitors (spice/biquad_hq.spice defaults, fF) and their unit counts ----
set ca 419.13 ; set cb 611.15 ; set cq 10.79 ; set cn 2.3 ; set cbk 838.26
set cu 25.0 ; set cx 460.0 ; set kr 0.43
# units: CA 17 and Cbk 34 of CA/17 (Cbk = 2 CA), CB 24, Cx 18; C12, C21 one unit cu
set nunit [dict create A 17 K 34 B 24 X 18]

random seed 20261224 ;# fixed names for the generated cells, so the GDS repeats
drc off
load biquad_hq -force
box values 0 0 0 0

proc f {x} { return [format %.3f $x] }
# paint one rectangle, in um
proc R {layer x1 y1 x2 y2} {
  box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
  paint $layer
}
# a square contact (via) of side s centred at x y
proc V {type x y {s 0.3}} {
  set h [expr {$s / 2.0}]
  R $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# side of a square cap_cmim of value c fF (1.5 fF/um2 and 0.04 fF/um of edge), on a 10 nm grid
proc side {c} { return [expr {round((sqrt(0.0256 + 6.0 * $c) - 0.16) / 3.0 / 0.01) * 0.01}] }

# ---- stub bookkeeping: a terminal at (x, y) of net `net` reaches its track in channel `ch` ----
set stubs {}
proc stub {ch net x y} { lappend ::stubs [list $ch $net $x $y] }

# ---- one MOS finger from the kit generator, centred at cx cy ----
# D is the left diffusion and S the right one (source and drain swap freely in LVS); the gate is
# brought up on a poly pad of our own above the device (the generator's own gate contacts sit
# closer to the diffusion contacts than Metal1 spacing allows at w = 0.3 um).
set ndev 0
proc fet {type d g s w l cx cy chsd chg} {
  incr ::ndev
  set name "m$::ndev"
  box values 0 0 0 0
  magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 topc 0 botc 0 viagate 0
  select cell $name
  set bb [box values]
  set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
  set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
  move to [f [expr {$cx - $bw / 2.0}]]um [f [expr {$cy - $bh / 2.0}]]um
  select clear
  # diffusion contact columns: l/2 + 0.19 from the centre, or l/2 + 0.22 where a narrow device
  # gets dog-bone contacts (w < 0.3 um)
  set off [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
  stub $chsd $d [expr {$cx - $off}] $cy
  stub $chsd $s [expr {$cx + $off}] $cy
  # Metal1 of each contact column lengthened downwards: the generator's is under 0.09 um2 at w = 0.3
  foreach sx [list [expr {$cx - $off}] [expr {$cx + $off}]] {
    R m1 [expr {$sx - 0.15}] [expr {$cy - max($w / 2.0, 0.15) - 0.25}] [expr {$sx + 0.15}] $cy
  }
  # gate: poly from the gate end up to a 0.3 um pad, contact, Metal1 pad, via1, Metal2 up
  set yt [expr {$cy + $w / 2.0}]
  set hl [expr {$l / 2.0}]
  set hp [expr {$l < 0.3 ? 0.15 : $hl}]
  set yc [expr {$yt + 0.55}]
  R poly [expr {$cx - $hl}] $yt [expr {$cx + $hl}] [expr {$yt + 0.4}]
  R poly [expr {$cx - $hp}] [expr {$yt + 0.4}] [expr {$cx + $hp}] [expr {$yt + 0.7}]
  V pc $cx $yc 0.16
  R m1 [expr {$cx - 0.2}] [expr {$yc - 0.2}] [expr {$cx + 0.2}] [expr {$yc + 0.2}]
  V via1 $cx $yc
  stub $chg $g $cx $yc
  return [expr {$l / 2.0 + 0.34}]
}

# ---- a row of fingers: list of {type d g s w l}, placed left to right from x0 at height cy ----
# gap 0.7 um between diffusions: the contact columns of neighbours stay 1 um apart for the stubs
proc row {fingers x0 cy chsd chg} {
  set x $x0
  foreach fg $fingers {
    lassign $fg type d g s w l
    set hw [expr {$l / 2.0 + 0.34}]
    set cx [expr {$x + $hw}]
    fet $type $d $g $s $w $l $cx $cy $chsd $chg
    set x [expr {$cx + $hw + 0.7}]
  }
  return $x
}

# ---- the fingers of one transmission gate (spice/tgate.spice: NMOS gate en, PMOS gate enb) ----
proc tgn {a b en {wn 0.3}} { return [list nmos $a $en $b $wn 0.13] }
proc tgp {a b enb {wp 0.6}} { return [list pmos $a $enb $b $wp 0.13] }

# ---- the OTA fingers (spice/ota.spice), internal nets prefixed by the instance ----
proc ota_n {o out} {
  foreach k {mn1 mn2 mn3 mn4} { lassign $::ota($k) wt l nf ; set w($k) [expr {double($wt) / $nf}] ; set L($k) $l }
  set A [list nmos ${o}_f1 vbn vss $w(mn1) $L(mn1)]
  set B [list nmos ${o}_f2 vbn vss $w(mn2) $L(mn2)]
  set C [list nmos ${o}_d1 vcn ${o}_f1 $w(mn3) $L(mn3)]
  set D [list nmos $out vcn ${o}_f2 $w(mn4) $L(mn4)]
  # sinks ABBA ABBA (4 + 4 fingers, common centroid), then the cascodes CDDC
  return [list $A $B $B $A $A $B $B $A $C $D $D $C]
}
proc ota_pv {o out} {
  foreach k {mtail mp3 mp4 mp5 mp6} { lassign $::ota($k) wt l nf ; set w($k) [expr {double($wt) / $nf}] ; set L($k) $l }
  set fs {}
  # tail fingers side by side, then the mirror pair (mp3, mp4) and the cascodes (mp5, mp6) next to
  # each other: equal surroundings for each pair
  for {set i 0} {$i < [lindex $::ota(mtail) 2]} {incr i} { lappend fs [list pmos ${o}_cs vbp vdd $w(mtail) $L(mtail)] }
  lappend fs [list pmos ${o}_e1 ${o}_d1 vdd $w(mp3) $L(mp3)] [list pmos ${o}_e2 ${o}_d1 vdd $w(mp4) $L(mp4)]
  lappend fs [list pmos ${o}_d1 vcp ${o}_e1 $w(mp5) $L(mp5)] [list pmos $out vcp ${o}_e2 $w(mp6) $L(mp6)]
  return $fs
}
proc ota_pair {o inp inn} {
  foreach k {mp1 mp2} { lassign $::ota($k) wt l nf ; set w($k) [expr {double($wt) / $nf}] ; set L($k) $l }
  set A [list pmos ${o}_f1 $inp ${o}_cs $w(mp1) $L(mp1)]
  set B [list pmos ${o}_f2 $inn ${o}_cs $w(mp2) $L(mp2)]
  # input pair ABBA in its own well (bulk at the common source, as the schematic has it)
  return [list $A $B $B $A]
}

# ---- the rows' contents ----
# NMOS row, integrator 1's switches next to OTA1, integrator 2's after OTA2
set n_int1 [list \
  [list nmos c1 t_bkb vss 0.3 0.13] [list nmos c1 n_ug1 vss 0.3 0.13] \
  [list nmos v1 n_ug1 s1 0.47 0.13] [list nmos s1 n_ug1b s1 0.15 0.13] \
  [tgn a1 v1 t_cn1 0.6] [tgn a1 vag t_rv1] [tgn a1 vpre t_rp1] \
  [list nmos r1 n_r1v vcm 0.3 0.13] [list nmos r1 n_r1s s1 0.15 0.13] \
  [tgn l_in in t_lin] [tgn l_in aux t_lax] [tgn l_in vag t_lvg] \
  [tgn l_ini in t_lin] [tgn l_ini vag t_lvg] [tgn l_ini vag t_lax] \
  [tgn l_fb v2 t_fv2] [tgn l_fb vag t_fvg] [tgn l_q v1 t_qv1] [tgn l_q vag t_qvg] \
  [tgn l_n v1 t_nv1] [tgn l_n vag t_nvg] \
  [list nmos sx t_lim s1 0.3 0.13] [list nmos sx t_limb vcm 0.3 0.13] \
  [tgn x vag t_limb] [list nmos x gn v1 0.3 2] \
  [tgn gp vlimp t_lim] [tgn gn vlimn t_lim] [list nmos gn t_limb vss 0.3 0.13] \
  [list nmos sb t_bk s1 0.15 0.13] [list nmos sb t_bkb vcm 0.3 0.13] \
  [tgn ab a1 t_bk] [tgn ab vag t_bkb] ]
set n_int2 [list \
  [list nmos v2 t_rv2 s2 0.3 0.13] [tgn a2 v2 t_cn2 4.8] [tgn a2 v2 t_cn2 4.8] [tgn a2 vag t_rv2] \
  [list nmos r2 n_r2v vcm 0.3 0.13] [list nmos r2 n_r2s s2 0.3 0.13] \
  [tgn l_21 v1 t_fv2] [tgn l_21 vag t_fvg] ]
set p_int1 [list \
  [tgp a1 v1 t_cn1b 0.75] [tgp a1 vag t_rv1b] [tgp a1 vpre t_rp1b] \
  [tgp l_in in t_linb] [tgp l_in aux t_laxb] [tgp l_in vag t_lvgb] \
  [tgp l_ini in t_linb] [tgp l_ini vag t_lvgb] [tgp l_ini vag t_laxb] \
  [tgp l_fb v2 t_fv2b] [tgp l_fb vag t_fvgb] [tgp l_q v1 t_qv1b] [tgp l_q vag t_qvgb] \
  [tgp l_n v1 t_nv1b] [tgp l_n vag t_nvgb] \
  [tgp x vag t_lim] [list pmos x gp v1 0.3 2] \
  [tgp gp vlimp t_limb] [tgp gn vlimn t_limb] [list pmos gp t_lim vdd 0.3 0.13] \
  [tgp ab a1 t_bkb] [tgp ab vag t_bk] ]
set p_int2 [list \
  [tgp a2 v2 t_cn2b 4.8] [tgp a2 v2 t_cn2b 4.8] [tgp a2 v2 t_cn2b 4.8] [tgp a2 v2 t_cn2b 4.8] \
  [tgp a2 vag t_rv2b] [tgp l_21 v1 t_fv2b] [tgp l_21 vag t_fvgb] ]

# channels' track counts, from the fingers (stubs of one net in one channel share a track)
proc nets_of {fingers which} {
  set out {}
  foreach fg $fingers {
    lassign $fg type d g s
    if {$which eq "sd"} { lappend out $d $s } else { lappend out $g }
  }
  return $out
}
set nall [concat $n_int1 [ota_n xo1 v1] [ota_n xo2 v2] $n_int2]
set pall [concat $p_int1 [ota_pv xo1 v1] [ota_pair xo1 vcm s1] [ota_pv xo2 v2] [ota_pair xo2 vcm s2] $p_int2]
proc ntracks {nets} { return [llength [lsort -unique $nets]] }
set T_sdN [ntracks [nets_of $nall sd]]
set T_gN  [expr {[ntracks [nets_of $nall g]] + 1}]              ;# + vss of the substrate tap
set T_sdP [expr {[ntracks [nets_of $pall sd]] + 2}]             ;# + the pair wells' taps
set T_gP  [expr {[ntracks [nets_of $pall g]] + 1}]              ;# + vdd of the main wells' taps
proc wmax {fingers} { set m 0 ; foreach fg $fingers { set m [expr {max($m, [lindex $fg 4])}] } ; return $m }
set wN [wmax $nall] ; set wP [wmax $pall]

# ---- vertical plan (um): channel below each row for sources and drains, above it for gates ----
set PT 0.6                                                        ;# track pitch (0.3 Metal3, 0.3 space)
set yN [expr {$wN / 2.0 + 1.2 + $PT * ($T_sdN - 1) + 1.0}]
set ytapN [expr {$yN + $wN / 2.0 + 1.3}]
set gN0 [expr {$ytapN + 1.0}]
set gNtop [expr {$gN0 + $PT * ($T_gN - 1)}]
set yP [expr {$gNtop + 1.0 + $PT * ($T_sdP - 1) + 1.2 + $wP / 2.0}]
set ytapP [expr {$yP + $wP / 2.0 + 1.3}]
set gP0 [expr {$ytapP + 1.0}]
# channel name -> {first track y, direction}
set chan(sdN) [list [expr {$yN - $wN / 2.0 - 1.2}] -1]
set chan(gN)  [list $gN0 1]
set chan(sdP) [list [expr {$yP - $wP / 2.0 - 1.2}] -1]
set chan(gP)  [list $gP0 1]

# ---- NMOS row: integrator 1's switches, OTA1, OTA2, integrator 2's switches ----
set x 0.0
set gx(n_int1) $x ; set x [row $n_int1 $x $yN sdN gN]
set x [expr {$x + 2.0}] ; set gx(n_o1) $x ; set x [row [ota_n xo1 v1] $x $yN sdN gN]
set x [expr {$x + 2.0}] ; set gx(n_o2) $x ; set x [row [ota_n xo2 v2] $x $yN sdN gN]
set x [expr {$x + 2.0}] ; set x [row $n_int2 $x $yN sdN gN]
set xNend $x
# substrate tap along the whole row (every NMOS body is vss), tied up to vss in the gate channel
R psd -1.5 [expr {$ytapN - 0.25}] [expr {$xNend + 0.5}] [expr {$ytapN + 0.25}]
R psc -1.4 [expr {$ytapN - 0.15}] [expr {$xNend + 0.4}] [expr {$ytapN + 0.15}]
V via1 -1.0 $ytapN
stub gN vss -1.0 $ytapN

# ---- PMOS row: wells of vdd with the switches and the OTAs' tails, mirrors and cascodes; each
# input pair in a well of its own, tied to its common source (bulk cs) ----
proc pwell {x1 x2 net dir} {
  # nwell from below the devices to above the tap; n+ tap strip with contacts; the tap joins net
  # in the gate channel above (dir up) or in the source/drain channel below (dir down)
  global yP wP ytapP
  R nwell [expr {$x1 - 1.6}] [expr {$yP - $wP / 2.0 - 0.6}] [expr {$x2 + 1.0}] [expr {$ytapP + 0.6}]
  R nsd [expr {$x1 - 1.2}] [expr {$ytapP - 0.25}] [expr {$x2 + 0.6}] [expr {$ytapP + 0.25}]
  R nsc [expr {$x1 - 1.1}] [expr {$ytapP - 0.15}] [expr {$x2 + 0.5}] [expr {$ytapP + 0.15}]
  # the tap's stub 0.8 um left of the first device, clear of its contact column
  V via1 [expr {$x1 - 0.8}] $ytapP
  if {$dir eq "up"} { stub gP $net [expr {$x1 - 0.8}] $ytapP } else { stub sdP $net [expr {$x1 - 0.8}] $ytapP }
}
set x 0.0
set x0 $x ; set x [row $p_int1 $x $yP sdP gP] ; pwell $x0 $x vdd up
# OTA1's PMOS above its NMOS (short d1, f1, f2 and out), pair well 3 um from the vdd well
set x [expr {max($x + 4.0, $gx(n_o1))}]
set x0 $x ; set x [row [ota_pv xo1 v1] $x $yP sdP gP] ; pwell $x0 $x vdd up
set x [expr {$x + 4.0}]
set x0 $x ; set x [row [ota_pair xo1 vcm s1] $x $yP sdP gP] ; pwell $x0 $x xo1_cs down
set x [expr {max($x + 4.0, $gx(n_o2))}]
set x0 $x ; set x [row [ota_pv xo2 v2] $x $yP sdP gP] ; pwell $x0 $x vdd up
set x [expr {$x + 4.0}]
set x0 $x ; set x [row [ota_pair xo2 vcm s2] $x $yP sdP gP] ; pwell $x0 $x xo2_cs down
set x [expr {$x + 4.0}]
set x0 $x ; set x [row $p_int2 $x $yP sdP gP] ; pwell $x0 $x vdd up
set xRows [expr {max($x, $xNend)}]

# ---- capacitor array: 11 x 9 common-centroid core in a ring of dummies ----
# A = CA, B = CB, K = Cbk, X = Cx (units as nunit), 1 = C12, 2 = C21, i = Cin (kr cu), j = Cini
# ((1 - kr) cu), q = CQ, n = Cn, D = dummy. Each of A, B, K, X is point-symmetric about the centre
# (its centroid is the array's), with its pairs spread over every distance from the centre; the
# single small caps sit next to the centre in symmetric pairs (C12 with C21: a and b track).
set core {
  {K K X B X A K K B B B}
  {X K A K B K X B K A A}
  {K K X A B B K X K X X}
  {A B A K K j n A K B K}
  {B K B X 1 A 2 X B K B}
  {K B K A q i K K A B A}
  {X X K X K B B A X K K}
  {A A K B X K B K A K X}
  {B B B K K A X B X K K}
}
set amap [list [lrepeat 13 D]]
foreach r $core { lappend amap [concat D $r D] }
lappend amap [lrepeat 13 D]
# plates (top, bottom) and drawn size (w, l) of each kind
set plates [dict create A {s1 a1} B {s2 a2} K {sb ab} X {sx x} 1 {r1 l_fb} 2 {r2 l_21} \
  i {r1 l_in} j {r1 l_ini} q {r1 l_q} n {r1 l_n} D {vss vss}]
set sA [side [expr {$ca / 17.0}]] ; set sB [side [expr {$cb / 24.0}]] ; set sX [side [expr {$cx / 18.0}]]
set sU [side $cu]
set size [dict create A "$sA $sA" K "$sA $sA" B "$sB $sB" X "$sX $sX" 1 "$sU $sU" 2 "$sU $sU" \
  i "[side [expr {$kr * $cu}]] [side [expr {$kr * $cu}]]" \
  j "[side [expr {(1 - $kr) * $cu}]] [side [expr {(1 - $kr) * $cu}]]" \
  q "[side $cq] [side $cq]" n "1.2 [expr {round(($cn - 0.096) / 1.88 / 0.01) * 0.01}]" D "$sU $sU"]

# one cap at centre cx cy: the generator's unit, its top plate brought out on TopMetal1 below the
# bottom plate and down through TopVia1 to a Metal5 island, the bottom plate out on a Metal5 tab;
# both go down on Metal4 to the row's channel. A dummy's island is joined to its tab (shorted).
set ncap 0
proc mim {kind w l cx cy ch} {
  incr ::ncap
  set name "c$::ncap"
  lassign [dict get $::plates $kind] top bot
  box values [f [expr {$cx - $w / 2.0 - 0.6}]]um [f [expr {$cy - $l / 2.0 - 0.6}]]um \
    [f [expr {$cx - $w / 2.0 - 0.6}]]um [f [expr {$cy - $l / 2.0 - 0.6}]]um
  # the top-plate contact region is inset 0.2 um and Magic cuts Vmim 0.36 um inside it: under
  # 1.54 um (Cn) no cut fits, so there the region is the whole plate (Vmim 0.36 um inside the MIM)
  set sur [expr {min($w, $l) < 1.54 ? 0.0 : 0.2}]
  magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.14 lmin 1.14 cap_surround $sur
  set yb [expr {$cy - $l / 2.0 - 0.6}]
  # TopMetal1 strip centred under the plate: its edges stay inside the plate's own TopMetal1, with
  # no jog under 1.64 um where they meet (TM1.a)
  R m6 [expr {$cx - 0.82}] [expr {$yb - 2.14}] [expr {$cx + 0.82}] [expr {$cy - $l / 2.0 + $sur}]
  R m5 [expr {$cx - 0.5}] [expr {$yb - 2.8}] [expr {$cx + 0.5}] [expr {$yb - 0.82}]
  V via5 $cx [expr {$yb - 1.32}] 0.62
  R m5 [expr {$cx - 2.1}] [expr {$yb - 2.8}] [expr {$cx - 1.1}] [expr {$yb + 0.3}]
  if {$kind eq "D"} {
    R m5 [expr {$cx - 2.1}] [expr {$yb - 2.8}] [expr {$cx + 0.5}] [expr {$yb - 2.2}]
  } else {
    V via4 $cx [expr {$yb - 2.5}]
    stub $ch $top $cx [expr {$yb - 2.5}]
  }
  V via4 [expr {$cx - 1.6}] [expr {$yb - 2.5}]
  stub $ch $bot [expr {$cx - 1.6}] [expr {$yb - 2.5}]
}

# array nets: their spines stand in a band between the rows and the array
set anets {s1 a1 s2 a2 sb ab sx x r1 l_fb r2 l_21 l_in l_ini l_q l_n vss v1 v2 c1}
set NS 64                                                           ;# spine slots in the band
set xBand [expr {$xRows + 2.0}]
set XA [expr {$xBand + 0.8 * [llength $anets] + 4.0}]
set PX 6.0                                                          ;# unit pitch in x
# the array hangs below the rows' lowest track: its tracks never share a height with the rows'
set ytop -2.0
set r 0
foreach mrow $amap {
  set lmax 0 ; set nets {}
  foreach k $mrow {
    lassign [dict get $size $k] w l
    set lmax [expr {max($lmax, $l)}]
    lappend nets {*}[dict get $plates $k]
  }
  set cy [expr {$ytop - $lmax / 2.0 - 0.6}]
  set ch "a$r"
  set c 0
  foreach k $mrow {
    lassign [dict get $size $k] w l
    mim $k $w $l [expr {$XA + $PX * $c}] $cy $ch
    incr c
  }
  set T [llength [lsort -unique $nets]]
  set chan($ch) [list [expr {$cy - $lmax / 2.0 - 0.6 - 3.3}] -1]
  set ytop [expr {$cy - $lmax / 2.0 - 0.6 - 3.3 - $PT * ($T - 1) - 1.0}]
  incr r
}
# the OTAs' output compensation caps below the array, each a single device: xcc1 from v1 to its
# switches' node c1, xcc2 from v2 to vss
lassign $cc wcc lcc
set cy [expr {$ytop - $lcc / 2.0 - 0.6}]
dict set plates O1 {v1 c1} ; dict set plates O2 {v2 vss}
mim O1 $wcc $lcc [expr {$XA + $wcc / 2.0 + 1.0}] $cy acc
mim O2 $wcc $lcc [expr {$XA + 1.5 * $wcc + 4.0}] $cy acc
set chan(acc) [list [expr {$cy - $lcc / 2.0 - 0.6 - 3.3}] -1]

# ---- tracks, stubs and spines ----
# stub layers: Metal2 + via2 in the rows' channels, Metal4 + via3 in the array's
array set tr {}
array set chnets {}
foreach s $stubs {
  lassign $s ch net x y
  if {![info exists tr($ch,$net)]} {
    lappend chnets($ch) $net
    set tr($ch,$net) [expr {[llength $chnets($ch)] - 1}]
  }
}
proc tracky {ch net} {
  lassign $::chan($ch) y0 dir
  return [expr {$y0 + $dir * $::PT * $::tr($ch,$net)}]
}
# which nets need a spine: those in two channels or more
array set nch {}
foreach key [array names tr] {
  lassign [split $key ,] ch net
  lappend nch($net) $ch
}
# spine x: array nets in the band; the others near the mean x of their stubs, on a 0.8 um grid
array set used {}
array set spx {}
set k 0
foreach net $anets {
  if {[info exists nch($net)] && [llength $nch($net)] > 1} {
    set spx($net) [expr {$xBand + 0.8 * $k}] ; incr k
  }
}
foreach net [lsort [array names nch]] {
  if {[llength $nch($net)] < 2 || [info exists spx($net)]} continue
  set sx 0.0 ; set n 0
  foreach s $stubs { if {[lindex $s 1] eq $net} { set sx [expr {$sx + [lindex $s 2]}] ; incr n } }
  set slot [expr {round($sx / $n / 0.8)}]
  while {[info exists used($slot)]} { incr slot }
  set used($slot) 1
  # a spine slot sits between stub columns: 0.4 um off the grid of 0.8
  set spx($net) [expr {$slot * 0.8 + 0.4}]
}
# tracks from the leftmost to the rightmost stub or spine
array set xlo {} ; array set xhi {}
foreach s $stubs {
  lassign $s ch net x y
  set key $ch,$net
  if {![info exists xlo($key)]} { set xlo($key) $x ; set xhi($key) $x }
  set xlo($key) [expr {min($xlo($key), $x)}] ; set xhi($key) [expr {max($xhi($key), $x)}]
}
foreach key [array names tr] {
  lassign [split $key ,] ch net
  set y [tracky $ch $net]
  set a $xlo($key) ; set b $xhi($key)
  # at least 1 um long (a lone stub's via would leave Metal3 under its minimum area, M3.d)
  set b [expr {max($b, $a + 1.0)}]
  if {[info exists spx($net)]} { set a [expr {min($a, $spx($net))}] ; set b [expr {max($b, $spx($net))}] }
  R m3 [expr {$a - 0.15}] [expr {$y - 0.15}] [expr {$b + 0.15}] [expr {$y + 0.15}]
}
foreach s $stubs {
  lassign $s ch net x y
  set yt [tracky $ch $net]
  if {[string match a* $ch]} {
    R m4 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}]
    V via3 $x $yt
  } else {
    R m2 [expr {$x - 0.1}] [expr {min($y, $yt)}] [expr {$x + 0.1}] [expr {max($y, $yt)}]
    V via2 $x $yt
  }
}
foreach net [array names spx] {
  set ys {}
  foreach ch $nch($net) { lappend ys [tracky $ch $net] }
  set ys [lsort -real $ys]
  set x $spx($net)
  R m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
  foreach y $ys { V via3 $x $y }
}

# ---- port labels, on Metal4 at a spine's top or on Metal3 at a track's left end ----
set ports {vdd vss in aux v1 v2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn n_ug1 n_ug1b t_cn1 t_cn1b
  t_rv1 t_rv1b t_rp1 t_rp1b n_r1v n_r1s t_lin t_linb t_lax t_laxb t_lvg t_lvgb t_fv2 t_fv2b t_fvg
  t_fvgb t_qv1 t_qv1b t_qvg t_qvgb t_nv1 t_nv1b t_nvg t_nvgb t_lim t_limb t_bk t_bkb t_cn2 t_cn2b
  t_rv2 t_rv2b n_r2v n_r2s}
set pidx 0
foreach p $ports {
  incr pidx
  if {[info exists spx($p)]} {
    set ys {}
    foreach ch $nch($p) { lappend ys [tracky $ch $p] }
    set x $spx($p) ; set y [lindex [lsort -real $ys] end]
    set layer m4
  } else {
    set ch [lindex $nch($p) 0]
    set x $xlo($ch,$p) ; set y [tracky $ch $p]
    set layer m3
  }
  box values [f $x]um [f $y]um [f $x]um [f $y]um
  label $p c $layer
  port make $pidx
}

select top cell
puts "biquad_hq: [llength $stubs] stubs, [array size spx] spines, bbox [box values]"
gds write biquad_hq.gds
quit -noprompt
