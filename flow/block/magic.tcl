# Magic on the merged final GDS of the block (run by flow/block/magic.sh).
# env MODE=drc|extract GDS TOP OUT
#   drc:     drc(full) on the whole chip; writes $OUT/$TOP.drc.txt ("total N" and
#            one line per rule) and fails (Tcl error) if the count is nonzero
#   extract: extract all + ext2spice lvs -> $OUT/$TOP.ext.spice
if {[catch {
foreach v {MODE GDS TOP OUT} {
    if {![info exists ::env($v)]} { error "magic.tcl: $v not set" }
}
set mode $::env(MODE); set top $::env(TOP); set out $::env(OUT)
drc off
units internal
gds readonly true
gds read $::env(GDS)
if {[lsearch -exact [cellname list allcells] $top] < 0} { error "magic.tcl: no cell $top in $::env(GDS)" }
load $top
select top cell
cd $out
if {$mode eq "drc"} {
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    set fh [open $top.drc.txt w]
    puts $fh "total $n"
    foreach {msg boxes} [drc listall why] { puts $fh "[llength $boxes] x $msg" }
    close $fh
    puts "magic drc(full): $n errors"
    if {![string is integer -strict $n]} { error "magic.tcl: no DRC count" }
    if {$n != 0} { error "magic drc(full): $n errors in $top (see $out/$top.drc.txt)" }
} elseif {$mode eq "extract"} {
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $top.ext.spice
    if {![file size $top.ext.spice]} { error "magic.tcl: empty extraction" }
    puts "magic extract: $out/$top.ext.spice"
} else {
    error "magic.tcl: MODE must be drc or extract"
}
} err]} {
    puts stdout "magic.tcl: $err"
    flush stdout
    exit 1
}
exit 0
