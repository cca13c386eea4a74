#!/usr/bin/env tclsh
# char/arccheck.tcl -- independent re-simulation of one CLK->Q arc against a Liberty file.
#
# Usage:
#   tclsh char/arccheck.tcl -cell rastel__dff_1 -netlist build/rastel__dff_1/rastel__dff_1.pex.spice \
#        -lib lib/rastel__tt_025C_1v80.lib -corner tt_025C_1v80 [-tol 0.10] [-i N -j M] [-workdir DIR]
#        [-latency N]   (rising CLK edges from D to Q, as in char/char.tcl; 2 for a synchroniser)
#        [-rsync PIN]   reset synchroniser (char.tcl -rsync PIN, pins CLK PIN ... Q, no D): checks
#                       the CLK->Q rise at the second edge after PIN is released (cell_rise,
#                       rise_transition of the rising_edge group) and the PIN->Q clear arc (cell_fall,
#                       fall_transition of the clear group) at the same table point.
# Reads the cell's Q pin rising_edge timing group (related_pin CLK) from the Liberty file, takes the
# table point (index_1 = CLK slew, index_2 = Q load) at the middle of the tables unless -i/-j are
# given, simulates that point in a fresh ngspice run (own deck, own stimulus: linear CLK ramp of
# slew/0.6, D switched well ahead of the edges) and compares cell_rise, cell_fall, rise_transition
# and fall_transition. Delays at 50 %, transitions at the library's slew thresholds.
# Prints one line per quantity and a final PASS/FAIL line.
# Exit: 0 all within tol, 1 any outside tol or any error (bad lib, failed simulation).

proc die {msg} { puts stderr "arccheck.tcl: ERROR: $msg"; puts "FAIL arccheck: $msg"; exit 1 }
set repo [file dirname [file dirname [file normalize [info script]]]]
array set opt {-cell "" -netlist "" -lib "" -corner "" -tol 0.10 -i "" -j "" -workdir "" -latency 1 -rsync ""}
if {[llength $argv] % 2} { die "odd argument list" }
foreach {k v} $argv {
    if {![info exists opt($k)]} { die "unknown option $k" }
    set opt($k) $v
}
foreach k {-cell -netlist -lib -corner} { if {$opt($k) eq ""} { die "missing $k" } }
if {![string is integer -strict $opt(-latency)] || $opt(-latency) < 1 || $opt(-latency) > 4} {
    die "-latency must be an integer 1..4"
}
set Lx [expr {$opt(-latency) - 1}]   ;# extra edges before Q follows D
set cell $opt(-cell)
proc slurp {f} { if {![file readable $f]} { die "cannot read $f" }; set h [open $f]; set t [read $h]; close $h; return $t }
if {![info exists env(PDK_ROOT)]} { die "PDK_ROOT not set" }
set modellib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set spinit   [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]
set netlist [file normalize $opt(-netlist)]
if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" [slurp $netlist] -> subpins]} { die "no .subckt $cell in $netlist" }
set subpins [regexp -all -inline {\S+} $subpins]
if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $opt(-corner) -> section neg tabs vi vf]} {
    die "corner '$opt(-corner)' not of the form tt_025C_1v80"
}
set temp [expr {($neg eq "n" ? -1 : 1) * [scan $tabs %d]}]
set V [expr {double("$vi.$vf")}]

# ---------------------------------------------------------------- Liberty parsing
set lib [slurp $opt(-lib)]
regsub -all {/\*.*?\*/} $lib "" lib
regsub -all {\\\n} $lib " " lib
# the body of the group that starts at the '{' at index $open
proc group_body {text open} {
    set depth 0
    set n [string length $text]
    for {set k $open} {$k < $n} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} {
            incr depth -1
            if {$depth == 0} { return [string range $text [expr {$open+1}] [expr {$k-1}]] }
        }
    }
    die "unbalanced braces in Liberty"
}
# all groups "name (arg) {" at top level of text: list of {arg body}
proc groups {text name} {
    set out {}
    set depth 0; set n [string length $text]; set k 0
    while {$k < $n} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1 }
        if {$depth == 0 && [regexp -start $k -indices "\\A\\m$name\\s*\\(\\s*\"?(\[^\")\]*)\"?\\s*\\)\\s*\\x7b" $text m a]} {
            set arg [string range $text {*}$a]
            set ob [lindex $m 1]
            set body [group_body $text $ob]
            lappend out $arg $body
            set k [expr {$ob + [string length $body] + 2}]
            continue
        }
        incr k
    }
    return $out
}
proc attr {text name} {
    if {[regexp "\\m$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $text -> v]} { return [string trim $v] }
    return ""
}
proc nums {s} { return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $s] }
proc ltable {body name} {
    set g [groups $body $name]
    if {[llength $g] != 2} { die "expected one $name table, found [expr {[llength $g]/2}]" }
    set b [lindex $g 1]
    if {![regexp {index_1\s*\(\s*"([^"]*)"} $b -> i1]} { die "$name: no index_1" }
    if {![regexp {index_2\s*\(\s*"([^"]*)"} $b -> i2]} { die "$name: no index_2" }
    if {![regexp {values\s*\((.*?)\)\s*;} $b -> v]} { die "$name: no values" }
    set rows {}
    foreach r [regexp -all -inline {"[^"]*"} $v] { lappend rows [nums $r] }
    set i1 [nums $i1]; set i2 [nums $i2]
    if {[llength $rows] != [llength $i1]} { die "$name: [llength $rows] rows for [llength $i1] index_1 values" }
    foreach r $rows { if {[llength $r] != [llength $i2]} { die "$name: row length != index_2 length" } }
    return [list $i1 $i2 $rows]
}

set libg [groups $lib library]
if {[llength $libg] != 2} { die "no library group in $opt(-lib)" }
set libbody [lindex $libg 1]
set tu [attr $libbody time_unit]
if {![regexp {^([0-9.]+)(ps|ns|us)$} $tu -> tmul tun]} { die "time_unit '$tu' not understood" }
set tscale [expr {$tmul * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $tun]}]
if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(ff|pf)"?\s*\)} $libbody -> cmul cun]} { die "capacitive_load_unit not found" }
set cscale [expr {$cmul * [dict get {ff 1e-15 pf 1e-12} $cun]}]
set lo [attr $libbody slew_lower_threshold_pct_rise]; set hi [attr $libbody slew_upper_threshold_pct_rise]
set derate [attr $libbody slew_derate_from_library]
if {$lo eq "" || $hi eq ""} { die "slew thresholds missing" }
if {$derate eq ""} { set derate 1.0 }
set lvolt [attr $libbody nom_voltage]
if {$lvolt ne "" && abs($lvolt - $V) > 1e-6} { die "library nom_voltage $lvolt does not match corner voltage $V" }

set cellg {}
foreach {a b} [groups $libbody cell] { if {$a eq $cell} { set cellg $b } }
if {$cellg eq ""} { die "cell $cell not in $opt(-lib)" }
set qbody ""
foreach {a b} [groups $cellg pin] { if {$a eq "Q"} { set qbody $b } }
if {$qbody eq ""} { die "pin Q not found in $cell" }
set tg ""
foreach {a b} [groups $qbody timing] {
    if {[attr $b related_pin] eq "CLK" && [attr $b timing_type] eq "rising_edge"} { set tg $b }
}
if {$tg eq ""} { die "no rising_edge timing from CLK on Q" }
if {$opt(-rsync) ne ""} {
    # ---- reset synchroniser: own stimulus, two arcs, then exit
    set RB $opt(-rsync)
    if {$opt(-latency) != 1} { die "-rsync excludes -latency" }
    if {$subpins ne [list CLK $RB VGND VNB VPB VPWR Q]} { die "pins of $cell are '$subpins', expected CLK $RB VGND VNB VPB VPWR Q" }
    set cg ""
    foreach {a b} [groups $qbody timing] {
        if {[attr $b related_pin] eq $RB && [attr $b timing_type] eq "clear"} { set cg $b }
    }
    if {$cg eq ""} { die "no clear timing from $RB on Q" }
    foreach t {cell_rise rise_transition} { set tab($t) [ltable $tg $t] }
    foreach t {cell_fall fall_transition} { set tab($t) [ltable $cg $t] }
    lassign $tab(cell_rise) i1 i2
    foreach t {cell_fall rise_transition fall_transition} {
        if {[lrange $tab($t) 0 1] ne [list $i1 $i2]} { die "$t has other indices than cell_rise" }
    }
    set i [expr {$opt(-i) eq "" ? [llength $i1] / 2 : $opt(-i)}]
    set j [expr {$opt(-j) eq "" ? [llength $i2] / 2 : $opt(-j)}]
    if {$i < 0 || $i >= [llength $i1] || $j < 0 || $j >= [llength $i2]} { die "table point $i,$j out of range" }
    set slew [expr {[lindex $i1 $i] * $tscale}]
    set load [expr {[lindex $i2 $j] * $cscale}]
    foreach t {cell_rise rise_transition cell_fall fall_transition} {
        set libv($t) [expr {[lindex $tab($t) 2 $i $j] * $tscale}]
    }
    set workdir $opt(-workdir)
    if {$workdir eq ""} { set workdir [file join $repo build arccheck $cell $opt(-corner)] }
    file mkdir $workdir
    set workdir [file normalize $workdir]
    file copy -force $spinit [file join $workdir .spiceinit]
    set fh_ [open [file join $workdir .spiceinit] a]; puts $fh_ "set num_threads=1"; close $fh_
    proc g {x} { return [format %.6g $x] }
    set r [expr {$slew * $derate / (($hi - $lo) / 100.0)}]
    set h [expr {(2.0 + 40.0 * $load / 1e-12) * 1e-9 * (1.8/$V) * (1.8/$V)}]
    # one run: RESET_B low from the start, CLK edges E0..E3 (slew under test), RESET_B released
    # (30 ps ramp) in the low phase after E0; Q rises at E2. Then, CLK low after E3, RESET_B falls
    # with the slew under test (clear arc) and Q falls.
    set a 0.3e-9
    set P [expr {2.0 * ($r + $h)}]
    set cp [list 0 0]
    for {set k 0} {$k < 4} {incr k} {
        set t0 [expr {$a + $k * $P}]
        lappend cp $t0 0 [expr {$t0+$r}] $V [expr {$t0+$r+$h}] $V [expr {$t0+2*$r+$h}] 0
    }
    set trel [expr {$a + 2*$r + 1.5*$h}]
    set e2 [expr {$a + 2*$P}]
    set trb [expr {$a + 4*$P + 1.0e-9}]
    set tstop [expr {$trb + $r + $h}]
    set rp [list 0 0 $trel 0 [expr {$trel+30e-12}] $V $trb $V [expr {$trb+$r}] 0]
    set vlo [expr {$lo / 100.0 * $V}]; set vhi [expr {$hi / 100.0 * $V}]; set vm [expr {0.5 * $V}]
    set pl {}; foreach x $cp { lappend pl [g $x] }
    set rl {}; foreach x $rp { lappend rl [g $x] }
    set deck [file join $workdir arccheck.sp]
    set fh [open $deck w]
    puts $fh "* char/arccheck.tcl -rsync: $cell $opt(-corner) slew [g $slew] load [g $load]"
    puts $fh ".lib $modellib $section"
    puts $fh ".include $netlist"
    puts $fh ".temp $temp"
    puts $fh ".option method=gear"
    puts $fh "VDD VPWR 0 [g $V]"
    puts $fh "VC CLK 0 PWL([join $pl " "])"
    puts $fh "VR RB 0 PWL([join $rl " "])"
    puts $fh "X1 CLK RB 0 0 VPWR VPWR Q $cell"
    puts $fh "CL Q 0 [g $load]"
    puts $fh ".control"
    puts $fh "tran 2p [g $tstop]"
    puts $fh "meas tran qpre FIND v(q) AT=[g $e2]"
    puts $fh "meas tran cr WHEN v(clk)=[g $vm] RISE=1 TD=[g $e2]"
    puts $fh "meas tran qr WHEN v(q)=[g $vm] RISE=1 TD=[g $e2]"
    puts $fh "meas tran lr WHEN v(q)=[g $vlo] RISE=1 TD=[g $e2]"
    puts $fh "meas tran hr WHEN v(q)=[g $vhi] RISE=1 TD=[g $e2]"
    puts $fh "meas tran cf WHEN v(rb)=[g $vm] FALL=1 TD=[g $trb]"
    puts $fh "meas tran qf WHEN v(q)=[g $vm] FALL=1 TD=[g $trb]"
    puts $fh "meas tran lf WHEN v(q)=[g $vlo] FALL=1 TD=[g $trb]"
    puts $fh "meas tran hf WHEN v(q)=[g $vhi] FALL=1 TD=[g $trb]"
    puts $fh "echo \"ARC \$&qpre \$&cr \$&qr \$&lr \$&hr \$&cf \$&qf \$&lf \$&hf\""
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set cwd [pwd]
    cd $workdir
    catch {exec ngspice -b arccheck.sp 2>@1} outp
    cd $cwd
    set fh [open [file join $workdir arccheck.log] w]; puts $fh $outp; close $fh
    if {![regexp -line {^ARC (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $outp -> qpre cr qr lr hr cf qf lf hf]} {
        die "simulation did not produce all crossings; see [file join $workdir arccheck.log]"
    }
    foreach x [list $qpre $cr $qr $lr $hr $cf $qf $lf $hf] {
        if {![string is double -strict $x]} { die "simulation measurement missing ($x); see [file join $workdir arccheck.log]" }
    }
    if {$qpre > 0.1 * $V} { die "Q was already up before the second CLK edge after the release ($qpre V)" }
    set sim(cell_rise) [expr {$qr - $cr}]
    set sim(rise_transition) [expr {($hr - $lr) / $derate}]
    set sim(cell_fall) [expr {$qf - $cf}]
    set sim(fall_transition) [expr {($lf - $hf) / $derate}]
    set fail 0
    puts [format "arccheck %s %s -rsync %s: table point index_1\[%d\]=%.4f ns (CLK / %s slew), index_2\[%d\]=%.5f pF (Q load), tol %.0f %%" \
        $cell $opt(-corner) $RB $i [expr {$slew*1e9}] $RB $j [expr {$load*1e12}] [expr {$opt(-tol)*100}]]
    foreach {t what} [list cell_rise "CLK->Q (2nd edge)" rise_transition "CLK->Q (2nd edge)" cell_fall "$RB->Q clear" fall_transition "$RB->Q clear"] {
        set err [expr {($sim($t) - $libv($t)) / $libv($t)}]
        set ok [expr {abs($err) <= $opt(-tol)}]
        if {!$ok} { incr fail }
        puts [format "  %-16s %-18s lib %.4f ns  sim %.4f ns  diff %+6.1f %%  %s" $t $what [expr {$libv($t)*1e9}] [expr {$sim($t)*1e9}] [expr {$err*100}] [expr {$ok ? "ok" : "OUT OF TOLERANCE"}]]
    }
    if {$fail} {
        puts "FAIL arccheck $cell $opt(-corner): $fail of 4 values differ from [file tail $opt(-lib)] by more than [expr {$opt(-tol)*100}] %"
        exit 1
    }
    puts "PASS arccheck $cell $opt(-corner): simulation within [expr {$opt(-tol)*100}] % of [file tail $opt(-lib)] (CLK->Q release and $RB clear arcs)"
    exit 0
}
foreach t {cell_rise cell_fall rise_transition fall_transition} { set tab($t) [ltable $tg $t] }
lassign $tab(cell_rise) i1 i2
set i [expr {$opt(-i) eq "" ? [llength $i1] / 2 : $opt(-i)}]
set j [expr {$opt(-j) eq "" ? [llength $i2] / 2 : $opt(-j)}]
if {$i < 0 || $i >= [llength $i1] || $j < 0 || $j >= [llength $i2]} { die "table point $i,$j out of range" }
set slew [expr {[lindex $i1 $i] * $tscale}]
set load [expr {[lindex $i2 $j] * $cscale}]
foreach t {cell_rise cell_fall rise_transition fall_transition} {
    set libv($t) [expr {[lindex $tab($t) 2 $i $j] * $tscale}]
}

# ---------------------------------------------------------------- simulation
set workdir $opt(-workdir)
if {$workdir eq ""} { set workdir [file join $repo build arccheck $cell $opt(-corner)] }
file mkdir $workdir
set workdir [file normalize $workdir]
file copy -force $spinit [file join $workdir .spiceinit]
# ngspice's OpenMP build runs 2 threads per session unless told: make -j
# already runs one session per core
set fh_ [open [file join $workdir .spiceinit] a]; puts $fh_ "set num_threads=1"; close $fh_
proc g {x} { return [format %.6g $x] }
# input ramp 0-100 % from the library slew definition: slew = (hi-lo)/100 * ramp / derate
set r [expr {$slew * $derate / (($hi - $lo) / 100.0)}]
set h [expr {(2.0 + 40.0 * $load / 1e-12) * 1e-9 * (1.8/$V) * (1.8/$V)}]
set a 0.3e-9
set P [expr {2.0 * ($r + $h)}]
set cp [list 0 0]
for {set k 0} {$k < 3 + $Lx} {incr k} {
    set t0 [expr {$a + $k * $P}]
    lappend cp $t0 0 [expr {$t0+$r}] $V [expr {$t0+$r+$h}] $V [expr {$t0+2*$r+$h}] 0
}
set tdr [expr {$a + 2*$r + 1.5*$h}]
set tdf [expr {$tdr + $P}]
set dp [list 0 0 $tdr 0 [expr {$tdr+30e-12}] $V $tdf $V [expr {$tdf+30e-12}] 0]
set tstop [expr {$a + (3 + $Lx)*$P}]
set e1 [expr {$a + (1 + $Lx)*$P}]; set e2 [expr {$a + (2 + $Lx)*$P}]
set vlo [expr {$lo / 100.0 * $V}]; set vhi [expr {$hi / 100.0 * $V}]; set vm [expr {0.5 * $V}]
set pl {}; foreach x $cp { lappend pl [g $x] }
set dl {}; foreach x $dp { lappend dl [g $x] }
set deck [file join $workdir arccheck.sp]
set fh [open $deck w]
puts $fh "* char/arccheck.tcl: $cell $opt(-corner) slew [g $slew] load [g $load]"
puts $fh ".lib $modellib $section"
puts $fh ".include $netlist"
puts $fh ".temp $temp"
puts $fh ".option method=gear"
puts $fh "VDD VPWR 0 [g $V]"
puts $fh "VC CLK 0 PWL([join $pl " "])"
puts $fh "VD D 0 PWL([join $dl " "])"
# connect by pin name from the netlist's .subckt line; asynchronous
# controls (active low) held inactive
set conn {}
foreach p $subpins {
    switch -- $p {
        CLK - D - Q { lappend conn $p }
        VGND - VNB { lappend conn 0 }
        VPWR - VPB { lappend conn VPWR }
        RESET_B - SET_B { lappend conn VPWR }
        default { die "pin $p of $cell: arccheck does not know how to drive it" }
    }
}
puts $fh "X1 [join $conn " "] $cell"
puts $fh "CL Q 0 [g $load]"
puts $fh ".control"
puts $fh "tran 2p [g $tstop]"
foreach {nm ev dir} [list r $e1 RISE f $e2 FALL] {
    puts $fh "meas tran c$nm WHEN v(clk)=[g $vm] RISE=1 TD=[g $ev]"
    puts $fh "meas tran q$nm WHEN v(q)=[g $vm] $dir=1 TD=[g $ev]"
    puts $fh "meas tran l$nm WHEN v(q)=[g $vlo] $dir=1 TD=[g $ev]"
    puts $fh "meas tran h$nm WHEN v(q)=[g $vhi] $dir=1 TD=[g $ev]"
}
puts $fh "echo \"ARC \$&cr \$&qr \$&lr \$&hr \$&cf \$&qf \$&lf \$&hf\""
puts $fh ".endc"
puts $fh ".end"
close $fh
set cwd [pwd]
cd $workdir
if {[catch {exec ngspice -b arccheck.sp 2>@1} outp]} {
    # ngspice returns nonzero on some warnings; judge by the ARC line below
}
cd $cwd
set fh [open [file join $workdir arccheck.log] w]; puts $fh $outp; close $fh
if {![regexp -line {^ARC (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $outp -> cr qr lr hr cf qf lf hf]} {
    die "simulation did not produce all crossings; see [file join $workdir arccheck.log]"
}
foreach x [list $cr $qr $lr $hr $cf $qf $lf $hf] {
    if {![string is double -strict $x]} { die "simulation measurement missing ($x); see [file join $workdir arccheck.log]" }
}
set sim(cell_rise) [expr {$qr - $cr}]
set sim(cell_fall) [expr {$qf - $cf}]
set sim(rise_transition) [expr {($hr - $lr) / $derate}]
set sim(fall_transition) [expr {($lf - $hf) / $derate}]

set fail 0
puts [format "arccheck %s %s: table point index_1\[%d\]=%.4f ns (CLK slew), index_2\[%d\]=%.5f pF (Q load), tol %.0f %%" \
    $cell $opt(-corner) $i [expr {$slew*1e9}] $j [expr {$load*1e12}] [expr {$opt(-tol)*100}]]
foreach t {cell_rise cell_fall rise_transition fall_transition} {
    set err [expr {($sim($t) - $libv($t)) / $libv($t)}]
    set ok [expr {abs($err) <= $opt(-tol)}]
    if {!$ok} { incr fail }
    puts [format "  %-16s lib %.4f ns  sim %.4f ns  diff %+6.1f %%  %s" $t [expr {$libv($t)*1e9}] [expr {$sim($t)*1e9}] [expr {$err*100}] [expr {$ok ? "ok" : "OUT OF TOLERANCE"}]]
}
if {$fail} {
    puts "FAIL arccheck $cell $opt(-corner): $fail of 4 values differ from [file tail $opt(-lib)] by more than [expr {$opt(-tol)*100}] %"
    exit 1
}
puts "PASS arccheck $cell $opt(-corner): simulation within [expr {$opt(-tol)*100}] % of [file tail $opt(-lib)]"
exit 0
