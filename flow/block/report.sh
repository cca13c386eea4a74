#!/bin/sh
# flow/block/report.sh <block build dir> <orfs work dir> <design>  > report.md
# Short report of one block run, every figure read from that run's files:
# cells used (routed netlist 6_final.v), die and cell area (flow logs), wire
# length and vias (detailed-route log), one line per block check (result files
# of build/results/block), and wall times (flow stage logs, block checks).
set -u
[ $# -eq 3 ] || { echo "usage: report.sh <build dir> <orfs dir> <design>" >&2; exit 2; }
bb=$1; orfs=$2; d=$3
logs=$orfs/logs/sky130hd/$d/base
res=$orfs/results/sky130hd/$d/base
R=build/results/block
[ -s "$res/6_final.v" ] || { echo "report: no routed netlist $res/6_final.v" >&2; exit 1; }
echo "# Block report: $d (sky130hd, OpenROAD-flow-scripts)"
echo
echo "Run: $(date -u '+%Y-%m-%d %H:%M UTC'), $(getconf _NPROCESSORS_ONLN) cores on the machine (flow NUM_CORES=nproc), commit $(git rev-parse --short HEAD 2>/dev/null || echo '?')."
echo "All figures below are read from this run's files by flow/block/report.sh."
echo
echo "## Cells (routed netlist 6_final.v)"
echo
echo '| cell | instances |'
echo '|---|---|'
grep -oE '^[[:space:]]*(rastel__|sky130_fd_sc_hd__)[a-z0-9_]+' "$res/6_final.v" | tr -d ' ' | sort | uniq -c \
    | awk '{printf "| %s | %d |\n", $2, $1}'
echo
die=$(sed -n 's/.*Die BBox: *( *\([0-9.]*\) *\([0-9.]*\) *) *( *\([0-9.]*\) *\([0-9.]*\) *).*/\3 x \4 um/p' "$logs/2_1_floorplan.log" | head -n 1)
area=$(grep -h 'Design area' "$logs/6_report.log" | tail -n 1)
wl=$(sed -n 's/^Total wire length = \([0-9.]*\) um.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
vias=$(sed -n 's/^Total number of vias = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
echo "## Size"
echo
echo "- die: ${die:-?} (flow: CORE_UTILIZATION 30 %)"
echo "- cells: ${area:-?} (flow's final report, 6_report.log)"
echo "- detailed-route wire length: ${wl:-?} um, ${vias:-?} vias (5_2_route.log)"
echo
echo "## Checks (build/results/block)"
echo
# the check's own PASS line carries its figures (build/results/block/<check>.log)
for f in $R/*.result; do
    [ -e "$f" ] || continue
    l=$(cat "$f")
    case "$l" in PASS*) d=$(grep -v '^PASS' "${f%.result}.log" 2>/dev/null | grep . | tail -n 1)
                        [ -n "$d" ] && l="$l ($d)" ;; esac
    echo "- $l"
done
echo
echo "## Wall times (s)"
echo
echo '| stage | seconds |'
echo '|---|---|'
for f in "$logs"/*.log; do
    t=$(sed -n 's/^Elapsed time: \([0-9:.]*\)\[.*/\1/p' "$f" | tail -n 1)
    [ -n "$t" ] || continue
    s=$(echo "$t" | awk -F: '{s=0; for(i=1;i<=NF;i++) s=s*60+$i; printf "%.1f", s}')
    echo "| flow $(basename "$f" .log) | $s |"
done
[ -s build/times/extract.block.time ] && awk '{printf "| Magic extraction | %s |\n", $3}' build/times/extract.block.time
for f in $R/*.time; do [ -e "$f" ] && awk '{printf "| check %s | %s |\n", $1, $3}' "$f"; done
exit 0
