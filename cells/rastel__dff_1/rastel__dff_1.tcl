# rastel__dff_1 layout: static positive-edge D flip-flop (see notes.md).
# Drawn by this script from the rules and row geometry of tech/rastel.tcl;
# run through flow/layout.tcl, which opens a fresh cell and saves it.
#
# Floor plan (x left to right; c = diffusion contact column, G = gate):
#   A: [c0 ckb] G1 CLK [c1 rail] G2 ckb [c2 ck]
#   B: [cr rail] G0 D [c3 Dn] G3 TG1 [c4 m] G5 keeper (n ck / p ckb)
#        (series node) G11 mb [c5 rail] G4 m [c6 mb] G6 TG2 [c7 s]
#        G8 keeper (n ckb / p ck) (series node) G10 sb [c8 rail]
#   C: [c9 sb] G7 s [c10 rail] G9 sb (output, wider) [c11 Q]
# Signal columns join their n and p contacts by a vertical li1 strip; gates
# reach their nets by a poly contact and a li1 riser; the clock pair runs on
# horizontal met1 tracks across the middle band.
namespace eval rastel::cell {
    namespace path ::rastel
    set wn9 0.65                        ;# output inverter nfet width
    set wp9 0.84                        ;# output inverter pfet width

    set d_rail [g d_rail]; set d_sig [g d_sig]; set d_end [g d_end]
    set d_gap [g d_gap]; set d_ser [g d_ser]
    # A: CLK gate on a li1 track, so that its contact pad is the pin.
    set G1  [track_x 1]
    set c0  [expr {$G1 - $d_sig}]
    set c1  [expr {$G1 + $d_rail}]
    set G2  [expr {$c1 + $d_rail}]
    set c2  [expr {$G2 + $d_sig}]
    set xa0 [expr {$c0 - $d_end}]; set xa1 [expr {$c2 + $d_end}]
    # B: input inverter past the diffusion gap, then master and slave.
    set G0  [expr {$xa1 + $d_gap + $d_end + $d_rail}]
    set cr  [expr {$G0 - $d_rail}]
    set c3  [expr {$G0 + $d_sig}]
    set G3  [expr {$c3 + $d_sig}]
    set c4  [expr {$G3 + $d_sig}]
    set G5  [expr {$c4 + $d_sig}]
    set G11 [expr {$G5 + $d_ser}]
    set c5  [expr {$G11 + $d_rail}]
    set G4  [expr {$c5 + $d_rail}]
    set c6  [expr {$G4 + $d_sig}]
    set G6  [expr {$c6 + $d_sig}]
    set c7  [expr {$G6 + $d_sig}]
    set G8  [expr {$c7 + $d_sig}]
    set G10 [expr {$G8 + $d_ser}]
    set c8  [expr {$G10 + $d_rail}]
    set xb0 [expr {$cr - $d_end}]; set xb1 [expr {$c8 + $d_end}]
    # C: slave inverter, then the output inverter on wider diffusion; the
    # step needs poly.4 from G7 and poly.7 to G9, and the two gates' contact
    # pads (same height) need poly.2 between them.
    set c9  [expr {$xb1 + $d_gap + $d_end}]
    set G7  [expr {$c9 + $d_sig}]
    set G9  [expr {$G7 + max(2*$d_rail, [g d_step], [g d_ser])}]
    set c10 [expr {($G7 + $G9) / 2.0}]
    set xstep [expr {$G9 - [g L]/2.0 - [rule poly.7]}]
    set c11 [expr {$G9 + $d_sig}]
    set xc0 [expr {$c9 - $d_end}]; set xc1 [expr {$c11 + $d_end}]
    set W   [sites_width [expr {$xc1 + $d_gap/2.0}]]
}

proc rastel::cell::draw {} {
    namespace upvar ::rastel::cell W W wn9 wn9 wp9 wp9 xstep xstep \
        xa0 xa0 xa1 xa1 xb0 xb0 xb1 xb1 xc0 xc0 xc1 xc1
    foreach v {cr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
               G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11} { namespace upvar ::rastel::cell $v $v }
    foreach k {0 1 2 3 4} { set T($k) [g T$k] }
    set c [g c]; set hc [expr {$c/2.0}]; set pcn [g pcn]; set pcp [g pcp]

    frame $W 3 4 5 6
    strip $xa0 $xa1
    strip $xb0 $xb1
    strip $xc0 $xc1
    strip $xstep $xc1 $wn9 $wp9

    foreach x [list $G0 $G1 $G2 $G4 $G7 $G10 $G11] { gate $x }
    gate $G9 $wn9 $wp9
    foreach x [list $G3 $G5 $G6 $G8] { splitgate $x }
    foreach x [list $c0 $c2 $c3 $c4 $c6 $c7 $c9 $c11] { sigcol $x }
    foreach x [list $cr $c1 $c5 $c8 $c10] { railcol $x }

    # --- nets ---------------------------------------------------------------
    # CLK: G1 contact low, on a pin track row; its li1 pad is the pin.
    set clky [track_y [track_ky $pcn]]
    pcont $G1 $pcn
    # ckb: c0 -> G2 (track 2; G2 contact staggered above G1's by poly.2),
    # low track 0 to G3n and G8n, high track 4 to G5p and G6p
    set g2y [expr {$pcn + [g pad_h] + [rule poly.2]}]
    pcont $G2 $g2y
    livert $G2 [expr {$T(2)-$hc}] $g2y
    mcont $c0 $T(2); mcont $G2 $T(2); m1wire $c0 $G2 $T(2)
    mcont $c0 $T(0); m1wire $c0 $G8 $T(0)
    foreach x [list $G3 $G8] { livert $x [expr {$T(0)-$hc}] $pcn; mcont $x $T(0) }
    mcont $c0 $T(4); m1wire $c0 $G6 $T(4)
    foreach x [list $G5 $G6] { livert $x $pcp [expr {$T(4)+$hc}]; mcont $x $T(4) }
    # ck: c2 -> G5n and G6n (track 1), c2 -> G3p and G8p (track 3)
    mcont $c2 $T(1); m1wire $c2 $G6 $T(1)
    foreach x [list $G5 $G6] { livert $x [expr {$T(1)-$hc}] $pcn; mcont $x $T(1) }
    mcont $c2 $T(3); m1wire $c2 $G8 $T(3)
    foreach x [list $G3 $G8] { livert $x [expr {$T(3)-$hc}] $pcp; mcont $x $T(3) }
    # m: c4 -> G4 on met1 track 2 (li1 there would cross the keeper's pads)
    pcont $G4 $T(2)
    mcont $c4 $T(2); mcont $G4 $T(2); m1wire $c4 $G4 $T(2)
    # mb: c6 -> G11 on li1 above G4's pad; G11 and G4 pads face each other
    # across c5, so keep poly.2 corner to corner
    set pdx [expr {$G4 - $G11 - [g pad_w]}]
    set pdy [expr {$pdx >= [rule poly.2] ? 0.0 : sqrt([rule poly.2]**2 - $pdx**2)}]
    set mby [expr {max($T(2) + $hc + [rule li.5] + [rule li.3] + [rule li.1]/2.0,
                       $T(2) + [g pad_h] + $pdy)}]
    set mby [expr {ceil($mby * 200.0) / 200.0}]
    pcont $G11 $mby
    lihorz $mby $G11 $c6
    # sb: c9 -> G10 on li1 (track 2 height); c9 -> G9 on li1 below G7's pad,
    # clear of the c10 rail pad by li.3
    pcont $G10 $T(2)
    lihorz $T(2) $G10 $c9
    set sby [expr {[g ncy] + $hc + [rule li.3] + [rule li.1]/2.0}]
    pcont $G9 $T(2)
    livert $G9 [expr {$sby - [rule li.1]/2.0}] $T(2)
    lihorz $sby $c9 $G9
    # s: c7 -> G7 on met1 track 2
    pcont $G7 $T(2)
    mcont $c7 $T(2); mcont $G7 $T(2); m1wire $c7 $G7 $T(2)

    # --- pins (inputs, VGND VNB VPB VPWR, outputs) ----------------------------
    pin CLK $G1 $clky 1 input
    # D: G0's contact riser, joined on li1 to the nearest track
    set dy [track_y 4]
    set dx [track_x [track_kx $G0]]
    pcont $G0 $pcp
    livert $G0 [expr {$dy - $hc}] $pcp
    lihorz $dy [expr {min($G0,$dx) - $hc}] [expr {max($G0,$dx) + $hc}]
    pin D $dx $dy 2 input
    # Q: one track higher, clear of G9's contact pad
    set qy [track_y 5]
    set qx [track_x [track_kx $c11]]
    lihorz $qy [expr {min($c11,$qx) - $hc}] [expr {max($c11,$qx) + $hc}]
    pin Q $qx $qy 7 output
}
