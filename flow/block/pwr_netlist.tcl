# env ODB=<6_final.odb> OUT=<out.v> openroad -exit -no_init flow/block/pwr_netlist.tcl
# Writes the routed design's netlist with power pins (the source side of LVS).
foreach v {ODB OUT} { if {![info exists ::env($v)]} { error "pwr_netlist.tcl: $v not set" } }
read_db $::env(ODB)
write_verilog -include_pwr_gnd $::env(OUT)
