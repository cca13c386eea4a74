#!/bin/sh
# flow/block/route_check.sh <orfs work dir> <design>
# Detailed route of the block: PASS when the router's last iteration reports
# "Number of violations = 0" and its DRC report 5_route_drc.rpt (written by the
# flow; empty when clean) lists no violation. Prints wire length and via count.
set -u
[ $# -eq 2 ] || { echo "usage: route_check.sh <orfs dir> <design>"; exit 2; }
log=$1/logs/sky130hd/$2/base/5_2_route.log
rpt=$1/reports/sky130hd/$2/base/5_route_drc.rpt
[ -s "$log" ] || { echo "FAIL route block: no route log $log"; exit 1; }
[ -e "$rpt" ] || { echo "FAIL route block: no route DRC report $rpt"; exit 1; }
n=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$log" | tail -n 1)
r=$(grep -ci 'violation' "$rpt")
wl=$(sed -n 's/^Total wire length = \([0-9.]*\) um.*/\1/p' "$log" | tail -n 1)
vias=$(sed -n 's/^Total number of vias = \([0-9]*\).*/\1/p' "$log" | tail -n 1)
[ -n "$n" ] || { echo "FAIL route block: the route log has no violation count"; exit 1; }
if [ "$n" -ne 0 ] || [ "$r" -ne 0 ]; then
    echo "FAIL route block: $n violations after detailed route, $r in $rpt"; exit 1
fi
echo "route: 0 DRC violations, wire length ${wl:-?} um, ${vias:-?} vias"
echo "PASS route block: 0 violations, wire length ${wl:-?} um, ${vias:-?} vias"
