# rastel__rsync_1 layout: reset synchroniser (two reset flops, D tied high,
# one local clock buffer; see notes.md). Drawn by this script from the rules
# and row geometry of tech/rastel.tcl; run through flow/layout.tcl.
#
# It is rastel__dffr_1 drawn twice after one clock buffer, with these changes:
#   stage 1 has no input inverter: TG1 is a single nfet (gate ckb) from the
#     VGND rail column c3 to m1 (D = 1, so Dn = 0); its p half is not drawn
#     (a pfet passing VGND would not be a pull-up);
#   stage 1's slave NAND2(s1, RESET_B) is drawn in the order
#     [c8 rail] G7 s1 [s1c: n series / p q1] G13 RESET_B [s0: n q1 / p VPWR],
#     so that the s1 lane (y_hi) ends at G7 and G13 takes RESET_B straight
#     from met1 track T2 through a poly contact at T2 height (in dffr_1 it
#     comes from T0, which here carries ckb on to stage 2);
#   stage 2 has no input inverter either: its TG1 input column c3b is q1,
#     the output of stage 1's slave NAND, reached on the y_sb lane;
#   stage 2 and the output inverter are dffr_1's strips B1, B2, C.
#
# The clock buffer is the shared block of tech/rastel.tcl (clockbuf,
# draw_clockbuf: ckb c0 -> G2 on li1, CLK pad lower edge at T1 - c/2 for
# router access, pin square on the li1 track above it).
#
# Floor plan (x left to right; c = diffusion contact column, G = gate):
#   A:    [c0 ckb] G1 CLK [c1 rail] G2 ckb [c2 ck]                 (shared)
#   S1a:  [c3 VGND, n only] G3 TG1 (n only, ckb) [c4 m1] G5 keeper
#           [cx] G12 RESET_B [c5] G11 mb1 [c12]                   (as dffr_1)
#   S1b:  [cr2 rail] G4 m1 [c6 mb1] G6 TG2 [c7 s1] G8 keeper G10 q1 [c8 rail]
#           G7 s1 [s1c] G13 RESET_B [s0]
#   S2a:  [c3b q1] G3b TG1 [c4b m2] G5b [cxb] G12b [c5b] G11b [c12b]
#   S2b:  [cr2b] G4b [c6b] G6b [c7b s2] G8b G10b [c8b] G13b [s1b] G7b [s0b]
#   C:    [cr3 rail] G9 sb2 (output, wider) [c11 Q]
# met1: T0/T4 ckb, T1/T3 ck leave the clock buffer (draw_clockbuf); T0/T3 ckb/ck
# to TG1 and slave keepers of both stages, T1/T4 ck/ckb
# to master keepers and TG2 of both stages, T2 RESET_B from G12 over G13
# and G12b to c8b, down to T0 (free right of G8b) and to G13b (as dffr_1).
# Procedures pcont_h, splitgate_h, railn, railp: as in rastel__dffr_1.tcl
# (cell-local copies in namespace rastel::cell).
namespace eval rastel::cell {
    namespace path ::rastel
    set wn9 0.65                        ;# output inverter nfet width
    set wp9 0.84                        ;# output inverter pfet width

    set d_rail [g d_rail]; set d_sig [g d_sig]; set d_end [g d_end]
    set d_gap [g d_gap]; set d_ser [g d_ser]
    set d_pad [expr {[g pad_w] + [rule poly.2]}]
    set d_h [expr {[g c]/2.0 + [rule li.5] + [rule li.3] + [rule li.1]/2.0}]
    # A: clock buffer (tech/rastel.tcl clockbuf, as dff_1)
    set A [clockbuf]
    dict with A {}
    # S1a: TG1 nfet from the VGND column, master keeper
    set c3  [expr {$xa1 + $d_gap + $d_end}]
    set G3  [expr {$c3 + $d_h}]
    set c4  [expr {$G3 + $d_sig}]
    # S1a..S2b: the master/slave offsets of dffr_1 from c4 on
    proc stage_ma {c4 sfx} {
        variable d_h; variable d_sig; variable d_pad; variable d_rail
        upvar 1 G5$sfx G5 cx$sfx cx G12$sfx G12 c5$sfx c5 G11$sfx G11 c12$sfx c12
        set G5  [expr {$c4 + $d_h}]
        set cx  [expr {$G5 + $d_h}]
        set G12 [expr {$cx + $d_sig}]
        set c5  [expr {$G12 + $d_pad / 2.0}]
        set G11 [expr {$c5 + $d_pad / 2.0}]
        set c12 [expr {$G11 + $d_rail}]
    }
    proc stage_sl {cr2 sfx} {
        variable d_sig; variable d_h; variable d_ser; variable d_rail
        upvar 1 G4$sfx G4 c6$sfx c6 G6$sfx G6 c7$sfx c7 G8$sfx G8 G10$sfx G10 c8$sfx c8
        set G4  [expr {$cr2 + $d_rail}]
        set c6  [expr {$G4 + $d_sig}]
        set G6  [expr {$c6 + $d_sig}]
        set c7  [expr {$G6 + $d_sig}]
        set G8  [expr {$c7 + $d_h}]
        set G10 [expr {$G8 + $d_ser}]
        set c8  [expr {$G10 + $d_rail}]
    }
    stage_ma $c4 ""
    set xb0n [expr {$c3 - $d_end}]; set xb0p [expr {$c4 - $d_end}]
    set xb1 [expr {$c12 + $d_end}]
    # S1b
    set cr2 [expr {$xb1 + $d_gap + $d_end}]
    stage_sl $cr2 ""
    set G7  [expr {$c8 + $d_rail}]
    set s1c [expr {$G7 + $d_sig}]
    set G13 [expr {$s1c + $d_sig}]
    set s0  [expr {$G13 + $d_sig}]
    set xb2 [expr {$cr2 - $d_end}]; set xb3 [expr {$s0 + $d_end}]
    # S2a: TG1 input column q1
    set c3b [expr {$xb3 + $d_gap + $d_end}]
    set G3b [expr {$c3b + $d_sig}]
    set c4b [expr {$G3b + $d_sig}]
    stage_ma $c4b b
    set xb4 [expr {$c3b - $d_end}]; set xb5 [expr {$c12b + $d_end}]
    # S2b (as dffr_1's B2)
    set cr2b [expr {$xb5 + $d_gap + $d_end}]
    stage_sl $cr2b b
    set G13b [expr {$c8b + $d_h}]
    set s1b  [expr {$G13b + $d_sig}]
    set G7b  [expr {$s1b + $d_sig}]
    set s0b  [expr {$G7b + $d_sig}]
    set xb6 [expr {$cr2b - $d_end}]; set xb7 [expr {$s0b + $d_end}]
    # C: output inverter on wider diffusion
    set cr3 [expr {$xb7 + $d_gap + $d_end}]
    set G9  [expr {$cr3 + $d_rail}]
    set c11 [expr {$G9 + $d_sig}]
    set xc0 [expr {$cr3 - $d_end}]; set xc1 [expr {$c11 + $d_end}]
    set W   [sites_width [expr {$xc1 + $d_gap/2.0}]]

    # li1 lane heights (as dffr_1)
    set lw  [rule li.1]; set ls [rule li.3]
    set y_hi [expr {[g pcn] + [g c]/2.0 + $ls + $lw/2.0}]
    set y_lo [expr {[g ncy] + [g c]/2.0 + $ls + $lw/2.0}]
    set y_px [expr {[g pcy] - [g c]/2.0 - $ls - $lw/2.0}]
    set y_sb $y_px
    set y_mb [expr {[g pcn] + [g pad_h]/2.0 + $ls + $lw/2.0 + 0.1}]
    foreach v {y_hi y_lo y_px y_sb y_mb} { set $v [expr {round([set $v] * 200.0) / 200.0}] }
}

# Poly contact whose li1 pad is widened by li.5 along x (as rastel__dffr_1).
proc rastel::cell::pcont_h {xc yc} {
    set c [rule licon.1]; set h [expr {$c/2.0}]
    set px [expr {$h + [rule licon.8]}]; set py [expr {$h + [rule licon.8a]}]
    set e [rule li.5]
    rect poly [expr {$xc-$px}] [expr {$yc-$py}] [expr {$xc+$px}] [expr {$yc+$py}]
    sq pc $xc $yc $c
    rect li [expr {$xc-$h-$e}] [expr {$yc-$h}] [expr {$xc+$h+$e}] [expr {$yc+$h}]
}
proc rastel::cell::splitgate_h {xc} {
    set e [rule poly.8]; set h [expr {[g L]/2.0}]
    rect poly [expr {$xc-$h}] [expr {[g ndy0]-$e}] [expr {$xc+$h}] [g pcn]
    rect poly [expr {$xc-$h}] [g pcp] [expr {$xc+$h}] [expr {[g pdy1]+$e}]
    pcont_h $xc [g pcn]
    pcont $xc [g pcp]
    channels $xc "" "" [g L]
}
# n-only gate (no p half): poly from the n endcap to its contact at pcn.
proc rastel::cell::ngate {xc} {
    set e [rule poly.8]; set h [expr {[g L]/2.0}]
    rect poly [expr {$xc-$h}] [expr {[g ndy0]-$e}] [expr {$xc+$h}] [g pcn]
    pcont $xc [g pcn]
    set L [g L]
    box [i [expr {$xc-$h}]] [i [g ndy0]] [i [expr {$xc+$h}]] [i [g ndy1]]
    erase nfet; erase pfet
    paint scnfet
}
proc rastel::cell::railn {x} {
    set c [g c]; set h [expr {$c/2.0 + [rule li.5]}]
    dcont ndc $x [g ncy] h
    rect li [expr {$x-$h}] 0 [expr {$x+$h}] [expr {[g ncy] + $c/2.0}]
}
proc rastel::cell::railp {x} {
    variable ::rastel::cell_h
    set c [g c]; set h [expr {$c/2.0 + [rule li.5]}]
    dcont pdc $x [g pcy] h
    rect li [expr {$x-$h}] [expr {[g pcy] - $c/2.0}] [expr {$x+$h}] $::rastel::cell_h
}

proc rastel::cell::draw {} {
    foreach v [info vars ::rastel::cell::*] {
        set n [namespace tail $v]
        if {![array exists $v]} { namespace upvar ::rastel::cell $n $n }
    }
    foreach k {0 1 2 3 4} { set T($k) [g T$k] }
    set c [g c]; set hc [expr {$c/2.0}]; set pcn [g pcn]; set pcp [g pcp]
    set ncy [g ncy]; set pcy [g pcy]; set e5 [rule li.5]
    set mx [expr {$hc + [rule m1.5]}]; set my [expr {$hc + [rule m1.4]}]

    frame $W 3 4 5 6
    draw_clockbuf $A
    # S1a: ndiff from c3, pdiff from c4 (TG1 has no p half)
    rect ndiff $xb0n [g ndy0] $xb1 [g ndy1]
    rect pdiff $xb0p [g pdy0] $xb1 [g pdy1]
    strip $xb2 $xb3
    strip $xb4 $xb5
    strip $xb6 $xb7
    strip $xc0 $xc1 $wn9 $wp9

    foreach x [list $G4 $G7 $G10 $G11 $G12 $G13 \
                    $G4b $G7b $G10b $G11b $G12b $G13b] { gate $x }
    gate $G9 $wn9 $wp9
    ngate $G3
    foreach x [list $G6 $G3b $G6b] { splitgate $x }
    foreach x [list $G5 $G8 $G5b $G8b] { splitgate_h $x }
    foreach x [list $c4 $c6 $c7 $c3b $c4b $c6b $c7b $c11] { sigcol $x }
    foreach x [list $cr2 $c8 $cr2b $c8b $cr3] { railcol $x }
    railn $c3
    foreach x [list $c5 $c5b] { railp $x }
    foreach x [list $c12 $c12b] { railn $x }
    # p-only signal contacts (px1 at cx and c12; sb at s1c and s1b)
    foreach x [list $cx $c12 $cxb $c12b] {
        dcont pdc $x $pcy v; livert $x [expr {$y_px - $hc}] [expr {$pcy + $hc + $e5}]
    }
    foreach x [list $s1c $s1b] {
        dcont pdc $x $pcy v; livert $x [expr {$y_sb - $hc}] [expr {$pcy + $hc + $e5}]
    }
    # s0, s0b: n contact sb / q1 (li1 up to the y_sb lane), p contact VPWR
    foreach x [list $s0 $s0b] {
        dcont ndc $x $ncy v; livert $x [expr {$ncy - $hc - $e5}] [expr {$y_sb + $hc}]
        railp $x
    }

    # --- clock pair (both stages) ------------------------------------------------
    # (draw_clockbuf: CLK contact at g1y, ckb c0 -> G2 on li1, the mcons of
    # ckb on T0/T4 at c0 and of ck on T1/T3 at c2)
    # ckb: T0 to the n halves of TG1 and slave keepers, T4 to the p halves of
    # master keepers and TG2
    m1wire $c0 $G8b $T(0)
    foreach x [list $G3 $G8 $G3b $G8b] { livert $x [expr {$T(0)-$hc}] $pcn; mcont $x $T(0) }
    # (T4 runs on past stage 1's G8, whose p-half pad reaches up from T3 to
    # pcp: there it bridges above the pad, m1.2 from the pad and from the
    # VPWR rail, and joins T4 again at both ends)
    set yb0 [expr {$pcp + $my + [rule m1.2]}]
    set yb1 [expr {$yb0 + 2*$my}]
    if {$yb1 > $::rastel::cell_h - [bandv rail_m1_half] - [rule m1.2]} { error "no room for the T4 bridge over G8" }
    set xj0 [expr {$G8 - $mx - [rule m1.2] - $mx}]
    set xj1 [expr {$G8 + $mx + [rule m1.2] + $mx}]
    m1wire $c0 $xj0 $T(4)
    m1wire $xj1 $G6b $T(4)
    rect m1 [expr {$xj0-$mx}] [expr {$T(4)-$my}] [expr {$xj0+$mx}] $yb1
    rect m1 [expr {$xj1-$mx}] [expr {$T(4)-$my}] [expr {$xj1+$mx}] $yb1
    rect m1 [expr {$xj0-$mx}] $yb0 [expr {$xj1+$mx}] $yb1
    foreach x [list $G5 $G6 $G5b $G6b] { livert $x $pcp [expr {$T(4)+$hc}]; mcont $x $T(4) }
    # ck: T1 to the n halves of master keepers and TG2, T3 to the p halves of
    # TG1 (stage 2) and slave keepers
    m1wire $c2 $G6b $T(1)
    foreach x [list $G5 $G6 $G5b $G6b] { livert $x [expr {$T(1)-$hc}] $pcn; mcont $x $T(1) }
    m1wire $c2 $G8b $T(3)
    livert $G3b [expr {$T(3)-$hc}] $pcp; mcont $G3b $T(3)
    foreach x [list $G8 $G8b] {
        mcont $x $pcp
        rect m1 [expr {$x-$mx}] [expr {$T(3)-$my}] [expr {$x+$mx}] [expr {$pcp+$my}]
    }

    # --- masters of both stages (as dffr_1) -----------------------------------
    foreach {c4x G5x cxx G4x c6x G11x c12x} [list $c4 $G5 $cx $G4 $c6 $G11 $c12 \
                                                 $c4b $G5b $cxb $G4b $c6b $G11b $c12b] {
        # m: c4 -> y_hi across G5 -> down at cx -> y_lo -> G4 contact at pcn
        lihorz $y_hi $c4x $cxx
        livert $cxx [expr {$y_lo - $hc}] [expr {$y_hi + $hc}]
        pcont $G4x $pcn
        livert $G4x [expr {$y_lo - $hc}] $pcn
        lihorz $y_lo $cxx $G4x
        # px1: cx <-> c12 below c5's VPWR contact
        lihorz $y_px $cxx $c12x
        # mb: c6 -> G11 on y_mb
        pcont $G11x $y_mb
        lihorz $y_mb $G11x $c6x
    }

    # --- RESET_B: T2 from G12 over G13 and G12b to c8b, then T0 to G13b ----------
    foreach x [list $G12 $G13 $G12b] { pcont $x $T(2); mcont $x $T(2) }
    m1wire $G12 $c8b $T(2)
    rect m1 [expr {$c8b-$mx}] [expr {$T(0)-$my}] [expr {$c8b+$mx}] [expr {$T(2)+$my}]
    m1wire $c8b $G13b $T(0)
    pcont_h $G13b $pcn
    mcont $G13b $T(0)
    livert $G13b [expr {$T(0)-$hc}] $pcn

    # --- stage 1 slave: s1 (c7) -> y_hi -> G7; q1 on y_sb: G10, s1c, s0, c3b ----
    pcont $G7 $y_hi
    lihorz $y_hi $c7 $G7
    lihorz $y_sb $G10 $c3b
    pcont $G10 $pcp
    livert $G10 $pcp [expr {$y_sb + $hc}]
    # label the inter-stage net q1 on its li1 column (not a port)
    set ly [expr {($ncy + $pcy) / 2.0}]
    box [i [expr {$c3b-$hc}]] [i [expr {$ly-$hc}]] [i [expr {$c3b+$hc}]] [i [expr {$ly+$hc}]]
    label q1 FreeSans 16 0 0 0 c li

    # --- stage 2 slave (as dffr_1) -------------------------------------------------
    pcont $G7b $y_hi
    lihorz $y_hi $c7b $G7b
    lihorz $y_sb $G10b $s0b
    pcont $G10b $pcp
    livert $G10b $pcp [expr {$y_sb + $hc}]
    pcont $G9 $T(2)
    lihorz $T(2) $s0b $G9

    # --- pins (inputs, VGND VNB VPB VPWR, outputs) ----------------------------
    pin CLK $G1 $clky 1 input
    # RESET_B: li1 stub from G13b's riser at track row 1 to the first track
    # right of G13b, short of s0b's li1 column
    set ry [track_y 1]
    set rx [track_x [track_ceil [expr {$G13b + $hc}]]]
    if {$rx > $s0b - [rule li.1] - [rule li.3]} { error "no li1 track for RESET_B between G13b and s0b" }
    lihorz $ry [expr {$G13b - $hc}] [expr {$rx + $hc}]
    pin RESET_B $rx $ry 2 input
    set qy [track_y 5]
    set qx [track_x [track_kx $c11]]
    lihorz $qy [expr {min($c11,$qx) - $hc}] [expr {max($c11,$qx) + $hc}]
    pin Q $qx $qy 7 output
}
