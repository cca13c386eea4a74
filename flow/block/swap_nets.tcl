# tclsh flow/block/swap_nets.tcl <in.v> <out.v>
# Damages a routed netlist: the nets on the D pins of the first two Rastel
# instances (in file order) that have different D nets are exchanged, e.g. two
# Gray bits into their synchronisers. Prints what was swapped; error when no
# such pair exists or the output equals the input.
if {[llength $argv] != 2} { error "usage: swap_nets.tcl <in.v> <out.v>" }
lassign $argv in out
set fh [open $in]; set txt [read $fh]; close $fh
set hits {}
foreach {all cell inst body} [regexp -all -inline {(rastel__[a-z0-9_]+)\s+([A-Za-z0-9_]+)\s*\(([^;]*)\);} $txt] {
    if {[regexp -indices {\.D\(([^)]*)\)} $body -> r]} {
        lappend hits [list $inst [string trim [string range $body {*}$r]] $all]
    }
}
set pair {}
foreach a $hits {
    foreach b $hits {
        if {[lindex $a 1] ne [lindex $b 1] && [lindex $a 0] ne [lindex $b 0]} { set pair [list $a $b]; break }
    }
    if {$pair ne ""} break
}
if {$pair eq ""} { error "swap_nets: no two Rastel instances with different D nets in $in" }
lassign $pair a b
lassign $a ia na fa; lassign $b ib nb fb
regsub {\.D\([^)]*\)} $fa ".D($nb)" fa2
regsub {\.D\([^)]*\)} $fb ".D($na)" fb2
set new [string map [list $fa $fa2 $fb $fb2] $txt]
if {$new eq $txt} { error "swap_nets: nothing changed" }
set fh [open $out w]; puts -nonewline $fh $new; close $fh
puts "swap_nets: $ia.D <- $nb, $ib.D <- $na"
