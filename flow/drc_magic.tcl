# flow/drc_magic.tcl -- Magic drc(full) sign-off check of one standard cell in context.
#
# Run (from anywhere):
#   CELL=<cell> GDS=<cell.gds> [OUT=<dir>] \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/drc_magic.tcl
#
# Environment:
#   CELL   top cell name inside GDS (required)
#   GDS    GDS file holding CELL (required)
#   OUT    output directory (default <repo>/build/<cell>/drc)
#   MAXGAP largest distance between neighbouring taps in um (default and upper
#          bound 28, as ORFS tapcell -distance 14; the drc(full) LU reach is
#          15 um per side). It may only be lowered: a larger value is refused,
#          so the variable cannot loosen the sign-off.
#
# Builds two layouts from the cell plus kit sky130_fd_sc_hd cells (kit mag views):
#   <cell>_tapped : tapvpwrvgnd_1 | cell | tapvpwrvgnd_1
#   <cell>_array  : two rows sharing the VPWR rail (row 2 flipped, orientation v),
#                   each row tap | inv_1 | cell | cell | cell | buf_1 | tap (abutting);
#                   the middle cell of row 2 is also mirrored in x (orientation 180)
#                   so left/right self-abutment is exercised. Extra taps are
#                   inserted wherever the distance between taps would exceed MAXGAP.
# Runs drc(full) on both, prints per-rule messages (drc listall why), counts
# errors with `drc list count total`, writes both layouts to OUT/*.gds for the
# KLayout step, and prints ONE result line:
#   PASS drc_magic <cell>            (exit 0)
#   FAIL drc_magic <cell>: <reason>  (exit 1)
# The kit and cell GDS are read with `gds readonly true`, so the written GDS holds
# the original cell bytes (what KLayout then checks is exactly the delivered GDS).

set check drc_magic
set cell  [expr {[info exists env(CELL)] ? $env(CELL) : "?"}]

proc fail {msg} {
    global check cell
    puts stdout "FAIL $check $cell: $msg"
    flush stdout
    exit 1
}

if {[catch {
    set repo [file dirname [file dirname [file normalize [info script]]]]
    if {![info exists env(CELL)] || $env(CELL) eq ""} { fail "environment variable CELL not set" }
    if {![info exists env(GDS)]  || $env(GDS)  eq ""} { fail "environment variable GDS not set" }
    set gds [file normalize $env(GDS)]
    if {![file readable $gds]} { fail "GDS file not readable: $gds" }
    set out [expr {[info exists env(OUT)] && $env(OUT) ne "" ? [file normalize $env(OUT)] \
                       : [file join $repo build $cell drc]}]
    file mkdir $out
    set maxgap_um [expr {[info exists env(MAXGAP)] ? $env(MAXGAP) : 28}]
    if {![string is double -strict $maxgap_um] || $maxgap_um > 28 || $maxgap_um <= 0} {
        fail "MAXGAP must be a number in (0, 28] um, got '$maxgap_um'"
    }

    set tap  sky130_fd_sc_hd__tapvpwrvgnd_1
    set left sky130_fd_sc_hd__inv_1
    set right sky130_fd_sc_hd__buf_1
    set t0 [orig_clock milliseconds]

    drc off
    units internal
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "cell $cell not found in $gds"
    }
    # Cell width from its boundary (FIXED_BBOX, from prBoundary 235/4 or 236/0 on GDS read).
    load $cell
    set fb [property FIXED_BBOX]
    if {[llength $fb] != 4} { fail "cell has no FIXED_BBOX (no prBoundary in GDS)" }
    lassign $fb bx0 by0 bx1 by1
    # magscale 1 2: 1 internal unit = 0.005 um; site 0.46 um = 92, row 2.72 um = 544
    if {$bx0 != 0 || $by0 != 0 || $by1 != 544} {
        fail "boundary $fb (internal units) is not 0 0 W 544 (2.72 um row)"
    }
    set W $bx1
    if {$W <= 0 || $W % 92 != 0} { fail "cell width $W (internal) is not a multiple of the 0.46 um site" }
    set maxgap [expr {int(round($maxgap_um * 200))}]
    if {$W > $maxgap} { fail "cell width [expr {$W/200.0}] um exceeds the tap gap $maxgap_um um" }

    proc width_of {c} {
        load $c
        set b [property FIXED_BBOX]
        if {[llength $b] != 4} { fail "kit cell $c has no FIXED_BBOX" }
        return [expr {[lindex $b 2] - [lindex $b 0]}]
    }
    set Wtap [width_of $tap]
    set Wl   [width_of $left]
    set Wr   [width_of $right]

    # Place one instance. row 0: R0 at y=0; row 1: flipped (v) with origin at the top (y=1088).
    # flip=1 additionally mirrors in x (row0: h, row1: 180); the origin then goes to x+w.
    proc place {c w x row flip} {
        if {$row == 0} {
            if {$flip} { getcell $c h child 0 0 parent [expr {$x + $w}] 0 } \
            else       { getcell $c child 0 0 parent $x 0 }
        } else {
            if {$flip} { getcell $c 180 child 0 0 parent [expr {$x + $w}] 1088 } \
            else       { getcell $c v child 0 0 parent $x 1088 }
        }
    }
    # Place a row of {name width flip} items with taps at both ends and wherever needed.
    proc place_row {items row} {
        global tap Wtap maxgap
        set x 0
        place $tap $Wtap $x $row 0
        set x $Wtap
        set lasttap $x
        set ntap 1
        foreach it $items {
            lassign $it c w f
            if {$x + $w - $lasttap > $maxgap} {
                place $tap $Wtap $x $row 0
                incr x $Wtap
                set lasttap $x
                incr ntap
            }
            place $c $w $x $row $f
            incr x $w
        }
        place $tap $Wtap $x $row 0
        incr ntap
        return [list [expr {$x + $Wtap}] $ntap]
    }

    proc run_drc {top} {
        load $top
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        set n [drc list count total]
        if {![string is integer -strict $n]} { fail "drc list count total returned '$n' for $top" }
        set why [drc listall why]
        set nbox 0
        foreach {msg boxes} $why {
            puts "  $top: [llength $boxes] x $msg"
            incr nbox [llength $boxes]
        }
        # consistency: a nonzero count must come with messages and vice versa
        if {($n == 0) != ($nbox == 0)} {
            fail "$top: inconsistent DRC result (count $n, listall boxes $nbox)"
        }
        return $n
    }

    # fresh names: never reuse .mag files from a previous run (nothing is saved here)
    set tapped ${cell}_tapped
    set array  ${cell}_array
    foreach t [list $tapped $array] {
        if {[lsearch -exact [cellname list allcells] $t] >= 0} { fail "name clash: $t already exists" }
    }

    # (a) tapped
    load $tapped -silent
    place $tap $Wtap 0 0 0
    place $cell $W $Wtap 0 0
    place $tap $Wtap [expr {$Wtap + $W}] 0 0
    select clear
    property FIXED_BBOX "0 0 [expr {2*$Wtap + $W}] 544"

    # (b) array
    load $array -silent
    set row0 [list [list $left $Wl 0] [list $cell $W 0] [list $cell $W 0] [list $cell $W 0] [list $right $Wr 0]]
    set row1 [list [list $left $Wl 0] [list $cell $W 0] [list $cell $W 1] [list $cell $W 0] [list $right $Wr 0]]
    lassign [place_row $row0 0] w0 nt0
    lassign [place_row $row1 1] w1 nt1
    select clear
    puts "array: row width [expr {$w0/200.0}] um, taps per row $nt0, cell width [expr {$W/200.0}] um"

    set n_tapped [run_drc $tapped]
    set n_array  [run_drc $array]
    puts "drc(full) count: $tapped $n_tapped, $array $n_array"

    foreach t [list $tapped $array] {
        load $t
        gds write [file join $out $t.gds]
        if {![file exists [file join $out $t.gds]]} { fail "could not write [file join $out $t.gds]" }
    }
    puts "wrote [file join $out $tapped.gds] [file join $out $array.gds]"
    puts "time [expr {[orig_clock milliseconds] - $t0}] ms"

    if {$n_tapped != 0 || $n_array != 0} {
        fail "drc(full) errors: $tapped $n_tapped, $array $n_array (see messages above)"
    }
    puts stdout "PASS $check $cell"
    flush stdout
} err]} {
    fail "script error: $err"
}
exit 0
