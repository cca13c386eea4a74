#!/usr/bin/env tclsh
# flow/devcheck.tcl <extracted.spice> [<cell>]
#
# Device-type sign-off of an extracted (or hand) SPICE netlist.
# Flattens the top subcircuit (<cell>, or the only/last uninstantiated .subckt)
# and checks every device, i.e. every X line whose model is sky130_fd_pr__*:
#   allowed everywhere : sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt
#   allowed only in a regenerative latch pair:
#                        sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8
#   every device       : W >= 0.36 um, L >= 0.15 um, W and L present and parsable
#   anything else fails: special_nfet_*, other sky130_fd_pr__ models, X lines calling
#                        an undefined subcircuit, and M/D/Q/J/B/... element lines.
#   R and C lines (extraction parasitics), V/I sources are not devices and are skipped.
#
# Latch pair definition (simple, by net name):
#   <repo>/cells/<cell>/latchpair   whitespace-separated net names, '#' starts a comment; or
#   a line in cells/<cell>/notes.md of the form   latchpair: net1 net2 ...
#   A nfet_01v8_lvt / pfet_01v8 device passes only if its GATE net is in the list
#   AND one of its diffusion nets (drain or source; extraction does not keep the
#   D/S order) is in the list. Net names compare case-insensitively; resistor
#   sub-nodes of RC extraction ("m.t3", "m.n1") count as their base net "m".
#   So the layout must label the latch nets with these names.
#
# Units: w/l may be bare um (0.42, Magic/CDL style), SI with suffix (0.42u, 420n),
#   bare meters (4.2e-07), kit style 420000u, and ".option scale=" is honoured.
#   After suffix and scale, a value < 1e-3 is taken as meters, otherwise as um
#   (real W/L are 0.15..100 um, so the two ranges cannot be confused);
#   results outside 0.01..1000 um count as unparsable.
#
# Prints one line per offending device, then ONE result line:
#   PASS devcheck <cell>            exit 0
#   FAIL devcheck <cell>: <reason>  exit 1

set check devcheck
set cell [expr {[llength $argv] >= 2 ? [lindex $argv 1] : "?"}]

proc fail {msg} {
    global check cell
    puts "FAIL $check $cell: $msg"
    exit 1
}

set ALLOWED   {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
set LATCHONLY {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}
set WMIN 0.36
set LMIN 0.15

# --- number parsing -----------------------------------------------------------
# Returns the SI value of a SPICE number, or "" if unparsable.
proc spice_num {s} {
    set s [string tolower [string trim $s "{}'\" "]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $s -> num suf]} {
        return ""
    }
    # a trailing unit after the scale letter (e.g. "um") is allowed; "meg" before "m"
    set mult 1.0
    if {$suf ne ""} {
        if {[string match meg* $suf]}     { set mult 1e6 } \
        elseif {[string match mil* $suf]} { set mult 25.4e-6 } \
        else {
            switch -- [string index $suf 0] {
                t {set mult 1e12} g {set mult 1e9} k {set mult 1e3} m {set mult 1e-3}
                u {set mult 1e-6} n {set mult 1e-9} p {set mult 1e-12} f {set mult 1e-15}
                a {set mult 1e-18}
                default { return "" }
            }
        }
    }
    return [expr {double($num) * $mult}]
}
# W/L value -> um, or "" if unparsable or implausible.
proc to_um {s scale} {
    set v [spice_num $s]
    if {$v eq ""} { return "" }
    set v [expr {$v * $scale}]
    set um [expr {abs($v) < 1e-3 ? $v * 1e6 : $v}]
    if {$um < 0.01 || $um > 1000.0} { return "" }
    return $um
}

# --- read netlist -----------------------------------------------------------------
if {[llength $argv] < 1 || [llength $argv] > 2} { fail "usage: devcheck.tcl <extracted.spice> \[<cell>\]" }
set path [lindex $argv 0]
if {![file readable $path]} { fail "netlist not readable: $path" }
set fh [open $path r]
set raw [split [read $fh] "\n"]
close $fh

# join continuation lines, drop comments
set lines {}
foreach l $raw {
    set l [string trimright $l "\r"]
    set t [string trim $l]
    if {$t eq "" || [string index $t 0] eq "*"} { continue }
    regsub {\s+[;$].*$} $t "" t
    if {[string index $t 0] eq "+"} {
        if {[llength $lines] == 0} { fail "continuation line without a preceding line" }
        lset lines end "[lindex $lines end] [string range $t 1 end]"
    } else {
        lappend lines $t
    }
}

set scale 1.0
set subckts {}          ;# name -> {ports body}
set top_lines {}
set cur ""
foreach l $lines {
    set lo [string tolower $l]
    if {[regexp {^\.option[s]?\s} $lo] && [regexp {scale\s*=\s*(\S+)} $lo -> sv]} {
        set s [spice_num $sv]
        if {$s eq ""} { fail "cannot parse .option scale=$sv" }
        set scale $s
        continue
    }
    if {[regexp {^\.subckt\s} $lo]} {
        if {$cur ne ""} { fail "nested .subckt $l" }
        set toks [regexp -all -inline {\S+} $l]
        set cur [string tolower [lindex $toks 1]]
        set ports {}
        foreach t [lrange $toks 2 end] {
            if {[string first = $t] >= 0 || [string tolower $t] eq "params:"} { break }
            lappend ports [string tolower $t]
        }
        dict set subckts $cur [list $ports {}]
        continue
    }
    if {[regexp {^\.ends} $lo]} {
        if {$cur eq ""} { fail ".ends without .subckt" }
        set cur ""
        continue
    }
    if {[string index $lo 0] eq "."} { continue }
    if {$cur eq ""} { lappend top_lines $l } else {
        set d [dict get $subckts $cur]
        dict set subckts $cur [list [lindex $d 0] [concat [lindex $d 1] [list $l]]]
    }
}
if {$cur ne ""} { fail "missing .ends for $cur" }

# --- pick the top cell --------------------------------------------------------------
proc inst_model {toks} {
    # X<name> n1 ... nk model [p=v ...]: model is the last token before the first p=v
    set end [llength $toks]
    for {set i 1} {$i < [llength $toks]} {incr i} {
        if {[string first = [lindex $toks $i]] >= 0} { set end $i; break }
    }
    return [list [string tolower [lindex $toks [expr {$end - 1}]]] [lrange $toks 1 [expr {$end - 2}]] [lrange $toks $end end]]
}
if {$cell ne "?"} {
    set topname [string tolower $cell]
    if {![dict exists $subckts $topname]} { fail "no .subckt $cell in $path" }
} else {
    set used {}
    dict for {n d} $subckts {
        foreach l [lindex $d 1] {
            if {[string tolower [string index $l 0]] eq "x"} {
                lappend used [lindex [inst_model [regexp -all -inline {\S+} $l]] 0]
            }
        }
    }
    set cands {}
    dict for {n d} $subckts { if {[lsearch -exact $used $n] < 0} { lappend cands $n } }
    if {[llength $cands] == 0} { fail "no top-level .subckt found in $path" }
    set topname [lindex $cands end]
    set cell $topname
}

# --- latch pair nets -----------------------------------------------------------------
# repo root: from the script location, or $REPO_ROOT (used for tests with scratch cells dirs)
if {[info exists env(REPO_ROOT)] && $env(REPO_ROOT) ne ""} {
    set repo [file normalize $env(REPO_ROOT)]
} else {
    set repo [file dirname [file dirname [file normalize [info script]]]]
}
set latchnets {}
set lpsrc ""
set lpfile [file join $repo cells $cell latchpair]
set notes  [file join $repo cells $cell notes.md]
if {[file exists $lpfile]} {
    set f [open $lpfile]; set txt [read $f]; close $f
    foreach l [split $txt "\n"] {
        regsub {#.*$} $l "" l
        foreach n [regexp -all -inline {\S+} $l] { lappend latchnets [string tolower $n] }
    }
    set lpsrc $lpfile
} elseif {[file exists $notes]} {
    set f [open $notes]; set txt [read $f]; close $f
    foreach l [split $txt "\n"] {
        if {[regexp -nocase {^\s*[-*]?\s*`?latchpair:\s*(.*?)`?\s*$} $l -> rest]} {
            foreach n [regexp -all -inline {\S+} $rest] { lappend latchnets [string tolower [string trim $n "`,"]] }
            set lpsrc $notes
        }
    }
}

# --- flatten and check ------------------------------------------------------------------
set ndev 0
set bad {}
set counts [dict create]
proc basenet {n} {
    set n [string tolower $n]
    regsub {\.[tn][0-9]+$} $n "" n
    return $n
}
proc flatten {sub prefix netmap depth} {
    global subckts ndev bad counts scale ALLOWED LATCHONLY WMIN LMIN latchnets
    if {$depth > 50} { fail "subcircuit recursion too deep at $sub" }
    foreach l [lindex [dict get $subckts $sub] 1] {
        set toks [regexp -all -inline {\S+} $l]
        set name $prefix[lindex $toks 0]
        set kind [string tolower [string index $l 0]]
        switch -- $kind {
            r - c - v - i - k - l { continue }
            x { }
            default {
                lappend bad "$name: element type '[string toupper $kind]' not allowed ($l)"
                continue
            }
        }
        lassign [inst_model $toks] model nets params
        set mapped {}
        foreach n $nets {
            set n [string tolower $n]
            lappend mapped [expr {[dict exists $netmap $n] ? [dict get $netmap $n] : "$prefix$n"}]
        }
        if {[dict exists $subckts $model]} {
            set ports [lindex [dict get $subckts $model] 0]
            if {[llength $ports] != [llength $mapped]} {
                fail "$name: [llength $mapped] nets for $model with [llength $ports] ports"
            }
            set m [dict create]
            foreach p $ports n $mapped { dict set m $p $n }
            flatten $model "$name/" $m [expr {$depth + 1}]
            continue
        }
        if {![string match sky130_fd_pr__* $model]} {
            lappend bad "$name: model '$model' is neither a sky130_fd_pr__ device nor a subcircuit in the file"
            continue
        }
        incr ndev
        dict incr counts $model
        if {[llength $mapped] != 4} {
            lappend bad "$name: $model with [llength $mapped] terminals (expected d g s b)"
            continue
        }
        lassign $mapped d g s b
        set w ""; set len ""; set wraw "(none)"; set lraw "(none)"
        foreach p $params {
            if {[regexp {^([^=]+)=(.*)$} $p -> k v]} {
                switch -- [string tolower $k] {
                    w { set wraw $v; set w [to_um $v $scale] }
                    l { set lraw $v; set len [to_um $v $scale] }
                }
            }
        }
        set why {}
        if {$w eq ""}   { lappend why "W unparsable ($wraw)" } \
        elseif {$w < $WMIN - 1e-9} { lappend why "W=[format %.3f $w] um < $WMIN um" }
        if {$len eq ""} { lappend why "L unparsable ($lraw)" } \
        elseif {$len < $LMIN - 1e-9} { lappend why "L=[format %.3f $len] um < $LMIN um" }
        if {[lsearch -exact $ALLOWED $model] >= 0} {
            # allowed type
        } elseif {[lsearch -exact $LATCHONLY $model] >= 0} {
            set gi [expr {[lsearch -exact $latchnets [basenet $g]] >= 0}]
            set di [expr {[lsearch -exact $latchnets [basenet $d]] >= 0 || [lsearch -exact $latchnets [basenet $s]] >= 0}]
            if {!($gi && $di)} {
                lappend why "$model allowed only in a latch pair (gate [basenet $g], d/s [basenet $d]/[basenet $s] not both in latchpair list {$latchnets})"
            }
        } else {
            lappend why "model $model not allowed"
        }
        if {[llength $why]} {
            lappend bad "$name: $model d=$d g=$g s=$s: [join $why {; }]"
        }
    }
}
set topports [lindex [dict get $subckts $topname] 0]
set nm [dict create]
foreach p $topports { dict set nm $p $p }
flatten $topname "" $nm 0

set summary "$ndev devices ([join [lmap {k v} $counts {string cat "$k x$v"}] {, }])"
if {[llength $latchnets]} { append summary ", latch nets {$latchnets} from $lpsrc" }
puts "devcheck: $summary"
foreach b $bad { puts "  BAD $b" }
if {[llength $bad]} {
    fail "[llength $bad] device(s) break the rules, first: [lindex $bad 0]"
}
if {$ndev == 0} { fail "no sky130_fd_pr__ devices found in $topname (nothing checked)" }
puts "PASS $check $cell"
exit 0
