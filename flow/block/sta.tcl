# sta -no_init -exit flow/block/sta.tcl   (run by flow/block/sta.sh)
# env LIBS (Liberty files), NETLIST (6_final.v), SPEF (6_final.spef), SDC (6_final.sdc)
# Times the routed block with its extracted parasitics; prints per clock domain
# "DOMAIN <clk> setup <slack> hold <slack> paths <n>" and "UNCONSTRAINED <n>".
foreach v {LIBS NETLIST SPEF SDC} {
    if {![info exists ::env($v)]} { error "sta.tcl: $v not set" }
}
foreach lib $::env(LIBS) { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design rastel_gray_cross
read_spef $::env(SPEF)
read_sdc $::env(SDC)
# drivers without parasitics count only when their net has loads (an unused
# tie or adder output has no wire to extract)
with_output_to_variable rpt { report_parasitic_annotation -report_unannotated }
puts $rpt
set loaded 0
foreach line [split $rpt "\n"] {
    set pn [string trim $line]
    if {$pn eq "" || [string match "Found *" $pn]} continue
    set pin [get_pins -quiet $pn]
    if {$pin eq ""} { set pin [get_ports -quiet $pn] }
    if {$pin eq ""} { error "sta.tcl: cannot find unannotated driver $pn" }
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} continue
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] > 0} { incr loaded; puts "unannotated driver with loads: $pn" }
}
puts "UNANNOTATED_LOADED $loaded"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
foreach clk {wclk rclk} {
    set res "DOMAIN $clk"
    foreach {kind mm} {setup max hold min} {
        set paths [find_timing_paths -path_delay $mm -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint]
        set worst ""; set n 0
        foreach p $paths {
            set ep [$p target_clk]
            if {$ep eq "NULL" || [get_name $ep] ne $clk} continue
            incr n
            set s [$p slack]
            if {$worst eq "" || $s < $worst} { set worst $s }
        }
        if {$worst eq ""} { error "sta.tcl: no $kind path captured by $clk" }
        append res [format " %s %.3f" $kind [expr {$worst * 1e9}]]
        set cnt($kind) $n
    }
    puts "$res paths $cnt(setup)"
}
report_checks -path_delay max -group_path_count 2 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 2 -digits 3
report_tns
report_wns
