# Build one cell from its script in Magic: draw, save .mag, write GDS, LEF,
# and the extracted netlists (LVS without parasitics; RC with parasitics).
# Environment: CELL (cell name), REPO (repository root), OUT (build dir).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/layout.tcl
proc fail {msg} { puts stderr "layout: $msg"; quit -noprompt; exit 1 }
foreach v {CELL REPO OUT} {
    if {![info exists ::env($v)]} { puts stderr "layout: $v not set"; exit 2 }
}
set cell $::env(CELL); set repo $::env(REPO); set out $::env(OUT)
set script [file join $repo cells $cell $cell.tcl]
if {![file readable $script]} { puts stderr "layout: no layout script for cell '$cell' ($script)"; exit 2 }
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.ext] { file delete $f }

drc off
# The standard-cell device types are locked (normally they only come from
# GDS under areaid.standardc); unlock them so the cell script paints them.
tech unlock scnfet
tech unlock scpfethvt
units internal
snap internal
if {[catch {source [file join $repo tech rastel.tcl]} m]} { puts stderr "layout: tech/rastel.tcl: $m"; exit 1 }
load $cell -silent
select top cell
if {[catch {source $script; rastel::cell::draw} m]} {
    puts stderr "layout: $cell.tcl failed: $m"; puts stderr $::errorInfo; exit 1
}
select top cell
save $cell
gds write $cell.gds

# LEF: pins and obstructions as Magic writes them, without the NOWIREEXTENSIONATPIN
# statement, which LEF 5.6 made obsolete (OpenROAD warns on it; the kit's LEF has none).
lef write $cell.lef
set fh [open $cell.lef]; set lef [read $fh]; close $fh
if {![regsub -line {^\s*NOWIREEXTENSIONATPIN[^\n]*\n} $lef {} lef2]} { set lef2 $lef }
set fh [open $cell.lef w]; puts -nonewline $fh $lef2; close $fh

# LVS netlist: devices only.
extract do local
extract all
ext2spice lvs
ext2spice -o $cell.lvs.spice

# Netlist with parasitics: R and C.
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice format ngspice
ext2spice -o $cell.pex.spice
# Canonical capacitors: Magic writes the couplings between port nets in an order that changes
# from run to run (hash order), and now and then a value differs in its 4th digit (0.09107f vs
# 0.09108f in two builds of rastel__dffs_2); ngspice's sums then differ in the last bits, and
# with adaptive time steps that moved a Q transition by up to 0.6 % between two builds of the
# same layout. Sorted (each capacitor's nodes sorted, then the lines) and rounded to 3
# significant digits (0.05 % at most, far below the extraction's own accuracy), the netlist
# is the same on every build and so are the results.
set fh [open $cell.pex.spice]; set net [read $fh]; close $fh
set lines {}; set caps {}; set at -1
foreach l [split $net \n] {
    if {[regexp {^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> a b v]} {
        if {$at < 0} { set at [llength $lines]; lappend lines "" }
        if {[regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> num unit] && [string is double -strict $num]} {
            set v [format %.3g $num]$unit
        }
        lappend caps [list {*}[lsort [list $a $b]] $v]
    } else {
        lappend lines $l
    }
}
if {$at >= 0} {
    set cl {}; set k 0
    foreach c [lsort -index 0 [lsort -index 1 [lsort -index 2 $caps]]] { lappend cl "C$k [join $c]"; incr k }
    set lines [lreplace $lines $at $at {*}$cl]
}
set fh [open $cell.pex.spice w]; puts -nonewline $fh [join $lines \n]; close $fh
puts "layout: $cell built in $out"
quit -noprompt
