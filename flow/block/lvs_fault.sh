#!/bin/sh
# flow/block/lvs_fault.sh <layout.spice> <powered.v> <outdir> "<cells>"
# Planted fault: a copy of the routed netlist with two nets swapped
# (flow/block/swap_nets.tcl) must make flow/block/lvs.sh report a mismatch.
# PASS (the check caught the damage) only if that LVS run fails on a mismatch
# reported by netgen; a run that could not compare counts as a failure here.
set -u
[ $# -eq 4 ] || { echo "usage: lvs_fault.sh <layout.spice> <powered.v> <outdir> <cells>"; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$3"
tclsh "$here/swap_nets.tcl" "$2" "$3/swapped.v" || { echo "FAIL lvs_fault: could not damage the netlist"; exit 1; }
res=$("$here/lvs.sh" "$1" "$3/swapped.v" "$3" "$4")
echo "$res"
case "$res" in
    *"PASS lvs"*) echo "FAIL lvs_fault: the swapped netlist passed LVS"; exit 1 ;;
    *"do not match"*|*"failed pin matching"*|*"not a unique match"*)
        echo "PASS lvs_fault: swapped nets rejected"; exit 0 ;;
    *) echo "FAIL lvs_fault: LVS did not compare ($res)"; exit 1 ;;
esac
