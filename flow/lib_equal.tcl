#!/usr/bin/env tclsh
# flow/lib_equal.tcl -- the committed Liberty file against the regenerated one.
#   tclsh flow/lib_equal.tcl <committed.lib> <regenerated.lib>
# Every character outside numbers must be identical (cells, pins, groups,
# functions, table shapes and index order). Numbers must agree within the
# reproducibility of the run that made them, not more:
#   - bisection results (setup/hold, recovery/removal and minimum pulse
#     widths: rise_constraint / fall_constraint groups, min_pulse_width_*):
#     one bisection step, ABS_STEP ns (char/char.tcl -tol 4 ps, plus the
#     last printed digit);
#   - every other number: REL of the larger magnitude, or ABS_PRINT (two units
#     of the last printed digit, 1e-6) whichever is larger.
# Why a bound at all: ngspice's floating point differs between CPUs (libm
# picks FMA code paths by CPU), so a run on another machine moves the last
# digits. On this project's CI machine the RC-extracted rastel__dffr_1 leakage
# and CLK power at tt and ss came out different in the 6th digit; perturbing
# the transient step of the leakage run by 3 % here moves that leakage by
# 0.07 %. REL = 0.5 % is seven times that and far below any real change (a
# halved delay, a moved pin, a lost device).
# Exit 0 when equal in this sense; 1 with the first differences listed.
set REL        0.005
set ABS_PRINT  2e-6
set ABS_STEP   0.0041

proc die {msg} { puts stderr "lib_equal: ERROR: $msg"; exit 1 }
if {[llength $argv] != 2} { die "usage: lib_equal.tcl committed.lib regenerated.lib" }
lassign $argv fa fb
foreach f [list $fa $fb] { if {![file readable $f]} { die "$f not readable" } }

set numre {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
# Split a file into lines; per line its text with numbers replaced by '#' and
# its list of numbers, each tagged with the innermost group it sits in.
proc scan_lib {f} {
    global numre
    set fh [open $f]; set text [read $fh]; close $fh
    set stack {}
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        # identifiers containing digits (template names, corners) are text, not numbers
        set masked $line
        set nums {}
        set pos 0
        set skel ""
        foreach {m} [regexp -all -inline -indices $numre $line] {
            lassign $m s e
            # a number glued to a letter or underscore is part of a name
            set before [expr {$s > 0 ? [string index $line [expr {$s-1}]] : " "}]
            set after [string index $line [expr {$e+1}]]
            if {[regexp {[A-Za-z_]} $before] || [regexp {[A-Za-z_]} $after]} { continue }
            append skel [string range $line $pos [expr {$s-1}]] "#"
            lappend nums [string range $line $s $e]
            set pos [expr {$e+1}]
        }
        append skel [string range $line $pos end]
        set key [lindex $stack end]
        if {[regexp {^\s*([A-Za-z_0-9]+)\s*\(} $line -> g] && [string match "*\{*" $line]} {
            lappend stack $g
        } elseif {[regexp {^\s*(min_pulse_width_\w+)\s*:} $line -> g]} {
            set key $g
        }
        if {[string match "*\}*" $line] && ![string match "*\{*" $line]} {
            set stack [lrange $stack 0 end-1]
        }
        lappend out [list $n $skel $nums $key]
    }
    return $out
}

set A [scan_lib $fa]
set B [scan_lib $fb]
if {[llength $A] != [llength $B]} {
    puts "FAIL lib_equal: $fa has [llength $A] lines, $fb has [llength $B]"
    exit 1
}
set bad {}
set worst 0.0; set worst_at ""
foreach la $A lb $B {
    lassign $la n sa na ka
    lassign $lb - sb nb kb
    if {$sa ne $sb} {
        lappend bad "line $n: text differs:\n  < [string trim $sa]\n  > [string trim $sb]"
        continue
    }
    set step [expr {$ka in {rise_constraint fall_constraint} || [string match min_pulse_width_* $ka]}]
    foreach x $na y $nb {
        set d [expr {abs($x - $y)}]
        set m [expr {max(abs($x), abs($y))}]
        set lim [expr {$step ? $ABS_STEP : max($ABS_PRINT, $REL * $m)}]
        if {$d > $lim} {
            lappend bad "line $n ($ka): $x vs $y (differ by [format %.3g $d], bound [format %.3g $lim])"
        } elseif {$d > 0} {
            set r [expr {$d / $lim}]
            if {$r > $worst} { set worst $r; set worst_at "line $n ($ka): $x vs $y" }
        }
    }
}
if {[llength $bad]} {
    puts "FAIL lib_equal: [llength $bad] difference(s) beyond the bounds"
    foreach b [lrange $bad 0 9] { puts "  $b" }
    exit 1
}
if {$worst_at eq ""} {
    puts "lib_equal: identical"
} else {
    puts "lib_equal: equal within bounds; largest difference [format %.0f [expr {100*$worst}]] % of its bound at $worst_at"
}
exit 0
