# tclsh flow/block/unescape.tcl <in.v> <out.v>
# Renames Verilog escaped identifiers (\g_r[0].u_sync.u_cell ) to plain ones
# (g_r_0__u_sync_u_cell): netgen merges escaped names that differ only in the
# escaped characters. Stops with an error when two names would become one, or
# when a renamed name already exists in the file.
if {[llength $argv] != 2} { error "usage: unescape.tcl <in.v> <out.v>" }
lassign $argv in out
set fh [open $in]; set txt [read $fh]; close $fh
set plain [dict create]
foreach w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} [regsub -all {\\[^ \t\n]+} $txt { }]] {
    dict set plain $w 1
}
set map [dict create]
set seen [dict create]
foreach e [lsort -unique [regexp -all -inline {\\[^ \t\n]+[ \t\n]} $txt]] {
    set name [string range [string trimright $e] 1 end]
    regsub -all {[^A-Za-z0-9_]} $name _ new
    if {[string is digit [string index $new 0]]} { set new n_$new }
    if {[dict exists $plain $new]} { error "unescape: '$name' -> '$new' clashes with an existing name" }
    if {[dict exists $seen $new] && [dict get $seen $new] ne $name} {
        error "unescape: '$name' and '[dict get $seen $new]' both become '$new'"
    }
    dict set seen $new $name
    dict set map $e "$new[string index $e end]"
}
set out_txt [string map $map $txt]
if {[regexp {\\[^ \t\n]} $out_txt m]} { error "unescape: escaped name left: $m" }
set fh [open $out.tmp w]; puts -nonewline $fh $out_txt; close $fh
file rename -force $out.tmp $out
puts "unescape: [dict size $map] names renamed"
