# rastel__dff_1 layout: static positive-edge D flip-flop (see notes.md).
# Drawn by this script from the rules in tech/rastel.tcl; run through
# flow/layout.tcl, which sources the rules, opens a fresh cell and saves it.
#
# Floor plan (x left to right; c = diffusion contact column, G = gate):
#   A: [c0 ckb] G1 CLK [c1 rail] G2 ckb [c2 ck]
#   B: [c3 D] G3 TG1 [c4 m] G5 mb (L=1) [c5 rail] G4 m [c6 mb] G6 TG2 [c7 s]
#        G8 tristate (n ckb / p ck) (series node) G10 sb [c8 rail]
#   C: [c9 sb] G7 s [c10 rail] G9 s (output) [c11 Q]
# Signal columns join their n and p contacts by a vertical li1 strip; gates
# reach their nets by a li1 riser and a poly contact; the clock pair runs on
# horizontal met1 tracks across the middle band.
namespace eval rastel::cell {
    variable R
    proc r {n} { return [::rastel::rule $n] }

    # --- device heights -----------------------------------------------------
    set c     [r licon.1]
    set ndy0  0.235                       ;# n diffusion bottom
    set wn    0.42                        ;# logic nfet width
    set wp    0.42                        ;# logic pfet width
    set wn9   0.65                        ;# output inverter nfet
    set wp9   0.84                        ;# output inverter pfet
    set pdy1  [expr {$::rastel::cell_h - 0.235}] ;# p diffusion top
    set ndy1  [expr {$ndy0 + $wn}]
    set pdy0  [expr {$pdy1 - $wp}]
    # contacts centred in the minimum-width devices
    set ncy   [expr {($ndy0 + $ndy1) / 2.0}]
    set pcy   [expr {($pdy0 + $pdy1) / 2.0}]
    # lowest/highest poly-contact centres allowed by licon.14
    set pc_lo [expr {$ndy1 + [r licon.14] + $c/2.0}]
    set pc_hi [expr {$pdy0 - [r licon.9] - [r psdm.5a] - $c/2.0}]

    # --- horizontal spacings ------------------------------------------------
    set L      [r poly.1a]
    set cg     [expr {$c/2.0 + [r licon.11]}]          ;# contact centre to gate edge
    set d_rail [expr {$cg + $L/2.0}]                   ;# to gate centre, rail column
    set d_sig  [expr {[r li.1] + [r li.3]}]            ;# li1 riser beside a li1 strip
    set d_end  [expr {$c/2.0 + [r licon.5c]}]          ;# contact centre to diffusion end
    set d_gap  [r difftap.3]
    # series gates whose poly pads sit side by side
    set pad_w  [expr {$c + 2*[r licon.8]}]
    set d_ser  [expr {$pad_w/2.0 + [r poly.2] + $pad_w/2.0}]
    set Llong  1.0                                      ;# master keeper length

    # --- columns --------------------------------------------------------------
    # CLK gate on a li1 track so that its riser is the pin.
    set G1  [::rastel::track_x 1]
    set c0  [expr {$G1 - $d_sig}]
    set c1  [expr {$G1 + $d_rail}]
    set G2  [expr {$c1 + $d_rail}]
    set c2  [expr {$G2 + $d_sig}]
    set xa0 [expr {$c0 - $d_end}]; set xa1 [expr {$c2 + $d_end}]
    # D column on the next li1 track past the diffusion gap.
    set c3  [::rastel::track_x [::rastel::track_ceil [expr {$xa1 + $d_gap + $d_end}]]]
    set G3  [expr {$c3 + $d_sig}]
    set c4  [expr {$G3 + $d_sig}]
    set G5l [expr {$c4 + $cg}]; set G5r [expr {$G5l + $Llong}]
    set G5  [expr {($G5l + $G5r) / 2.0}]
    set c5  [expr {$G5r + $cg}]
    set G4  [expr {$c5 + $d_rail}]
    set c6  [expr {$G4 + $d_sig}]
    set G6  [expr {$c6 + $d_sig}]
    set c7  [expr {$G6 + $d_sig}]
    set G8  [expr {$c7 + $d_sig}]
    set G10 [expr {$G8 + $d_ser}]
    set c8  [expr {$G10 + $d_rail}]
    set xb0 [expr {$c3 - $d_end}]; set xb1 [expr {$c8 + $d_end}]
    set c9  [expr {$xb1 + $d_gap + $d_end}]
    set G7  [expr {$c9 + $d_sig}]
    set c10 [expr {$G7 + $d_rail}]
    set G9  [expr {$c10 + $d_rail}]
    set c11 [expr {$G9 + $d_sig}]
    set xc0 [expr {$c9 - $d_end}]; set xc1 [expr {$c11 + $d_end}]
    set W   [::rastel::sites_width [expr {$xc1 + $d_gap/2.0}]]

    # --- met1 tracks in the middle band ---------------------------------------
    set m1h  [expr {$c/2.0 + [r m1.4]}]
    set m1p  [expr {2*$m1h + [r m1.2]}]
    set t0   [expr {[::rastel::bandv rail_m1_half] + [r m1.2] + $m1h}]
    for {set k 0} {$k < 5} {incr k} { set T($k) [expr {$t0 + $k*$m1p}] }
    # n-half and p-half poly contacts of split gates
    set pcn $pc_lo
    set pcp $pc_hi
}

proc rastel::cell::diffusion {} {
    variable ndy0; variable ndy1; variable pdy0; variable pdy1
    variable xa0; variable xa1; variable xb0; variable xb1; variable xc0; variable xc1
    variable c10; variable wn9; variable wp9
    foreach {x0 x1} [list $xa0 $xa1 $xb0 $xb1 $xc0 $xc1] {
        rastel::rect ndiff $x0 $ndy0 $x1 $ndy1
        rastel::rect pdiff $x0 $pdy0 $x1 $pdy1
    }
    # group C (slave and output inverters, both driving loads): wider
    # devices over the whole group, so no diffusion step sits near a gate
    rastel::rect ndiff $xc0 $ndy0 $xc1 [expr {$ndy0 + $wn9}]
    rastel::rect pdiff $xc0 [expr {$pdy1 - $wp9}] $xc1 $pdy1
}

# A full gate: poly from endcap to endcap, transistors painted on the diffusion.
proc rastel::cell::gate {xc L} {
    variable ndy0; variable pdy1
    set e [r poly.8]; set h [expr {$L/2.0}]
    rastel::rect poly [expr {$xc-$h}] [expr {$ndy0-$e}] [expr {$xc+$h}] [expr {$pdy1+$e}]
}
# Split gate: n half up to its contact pad, p half down to its pad.
proc rastel::cell::splitgate {xc} {
    variable ndy0; variable pdy1; variable pcn; variable pcp
    set e [r poly.8]; set h [expr {[r poly.1a]/2.0}]
    rastel::rect poly [expr {$xc-$h}] [expr {$ndy0-$e}] [expr {$xc+$h}] $pcn
    rastel::rect poly [expr {$xc-$h}] $pcp [expr {$xc+$h}] [expr {$pdy1+$e}]
    rastel::pcont $xc $pcn
    rastel::pcont $xc $pcp
}
proc rastel::cell::draw {} {
    variable W; variable c; variable T
    foreach v {c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 \
               G5l G5r Llong ndy0 ndy1 pdy0 pdy1 ncy pcy pcn pcp wn9 wp9 L} { variable $v }

    rastel::frame $W 3 4 5 6
    diffusion

    # Gates.  Full gates first; the channel type is set by painting the
    # sc transistor layer over poly-on-diffusion.
    foreach g [list $G1 $G2 $G4 $G7 $G9 $G10] { gate $g $L }
    gate $G5 $Llong
    foreach g [list $G3 $G6 $G8] { splitgate $g }
    # channels: every poly/diffusion overlap becomes a standard-cell device
    foreach {g Lg} [list $G1 $L $G2 $L $G3 $L $G4 $L $G5 $Llong $G6 $L $G7 $L $G8 $L $G9 $L $G10 $L] {
        set h [expr {$Lg/2.0}]
        set wide [expr {$g == $G9 || $g == $G7}]
        set nt [expr {$wide ? $ndy0 + $wn9 : $ndy1}]
        set pb [expr {$wide ? $pdy1 - $wp9 : $pdy0}]
        # Magic makes a generic fet where poly crosses diffusion; replace it
        # by the standard-cell device types (hvt for the pull-ups).
        foreach {ty y0 y1} [list scnfet $ndy0 $nt scpfethvt $pb $pdy1] {
            box [rastel::i [expr {$g-$h}]] [rastel::i $y0] [rastel::i [expr {$g+$h}]] [rastel::i $y1]
            erase nfet; erase pfet
            paint $ty
        }
    }

    # Diffusion contacts.  Signal columns: li1 strip n to p.  Rail columns:
    # li1 pad widened along x, run into the li1 rail.
    set top $::rastel::cell_h
    foreach x [list $c0 $c2 $c3 $c4 $c6 $c7 $c9 $c11] {
        rastel::dcont ndc $x $ncy v
        rastel::dcont pdc $x $pcy v
        rastel::livert $x [expr {$ncy - $c/2.0 - [r li.5]}] [expr {$pcy + $c/2.0 + [r li.5]}]
    }
    foreach x [list $c1 $c5 $c8 $c10] {
        rastel::dcont ndc $x $ncy h
        rastel::dcont pdc $x $pcy h
        set h [expr {$c/2.0 + [r li.5]}]
        rastel::rect li [expr {$x-$h}] 0 [expr {$x+$h}] [expr {$ncy + $c/2.0}]
        rastel::rect li [expr {$x-$h}] [expr {$pcy - $c/2.0}] [expr {$x+$h}] $top
    }

    # --- nets -----------------------------------------------------------------
    set hc [expr {$c/2.0}]; set e5 [r li.5]
    # CLK: G1 contact low, on a pin track row; its li1 pad is the pin.
    set clky [::rastel::track_y [::rastel::track_ky $pcn]]
    rastel::pcont $G1 $pcn
    # ckb: c0 -> G2 (track 2; G2 contact staggered above G1's by poly.2),
    # low track 0 to G3n and G8n, high track 4 to G6p
    set g2y [expr {$pcn + $c + 2*[r licon.8a] + [r poly.2]}]
    rastel::pcont $G2 $g2y
    rastel::livert $G2 [expr {$T(2)-$hc}] $g2y
    rastel::mcont $c0 $T(2); rastel::mcont $G2 $T(2); rastel::m1wire $c0 $G2 $T(2)
    rastel::mcont $c0 $T(0); rastel::m1wire $c0 $G8 $T(0)
    foreach g [list $G3 $G8] { rastel::livert $g [expr {$T(0)-$hc}] $pcn; rastel::mcont $g $T(0) }
    rastel::mcont $c0 $T(4); rastel::m1wire $c0 $G6 $T(4)
    rastel::livert $G6 $pcp [expr {$T(4)+$hc}]; rastel::mcont $G6 $T(4)
    # ck: c2 -> G6n (track 1), c2 -> G3p and G8p (track 3)
    rastel::mcont $c2 $T(1); rastel::m1wire $c2 $G6 $T(1)
    rastel::livert $G6 [expr {$T(1)-$hc}] $pcn; rastel::mcont $G6 $T(1)
    rastel::mcont $c2 $T(3); rastel::m1wire $c2 $G8 $T(3)
    foreach g [list $G3 $G8] { rastel::livert $g [expr {$T(3)-$hc}] $pcp; rastel::mcont $g $T(3) }
    # m: c4 -> G4 on li1, low; mb: c6 -> G5 on li1, high
    set my [expr {$pcn + 0.02}]
    rastel::pcont $G4 $my
    rastel::lihorz $my $c4 $G4
    set mby [expr {$pcp - 0.19}]
    rastel::pcont $G5 $mby
    rastel::lihorz $mby $G5 $c6
    # sb: c9 -> G10 on li1
    rastel::pcont $G10 $T(2)
    rastel::lihorz $T(2) $G10 $c9
    # s: c7 -> G7 on met1 track 2; G7 and G9 joined by a poly bar
    rastel::pcont $G7 $T(2)
    rastel::rect poly $G7 [expr {$T(2) - $L/2.0}] $G9 [expr {$T(2) + $L/2.0}]
    rastel::mcont $c7 $T(2); rastel::mcont $G7 $T(2); rastel::m1wire $c7 $G7 $T(2)

    # --- pins (inputs, VGND VNB VPB VPWR, outputs) ------------------------------
    rastel::pin CLK $G1 $clky 1 input
    set dy [::rastel::track_y 4]
    rastel::pin D $c3 $dy 2 input
    set qx [::rastel::track_x [::rastel::track_kx $c11]]
    rastel::lihorz $dy [expr {min($c11,$qx) - $hc}] [expr {max($c11,$qx) + $hc}]
    rastel::pin Q $qx $dy 7 output
}
