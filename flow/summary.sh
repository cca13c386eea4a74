#!/bin/sh
# Print one line per check and cell, the stage timing report, and the totals.
#   flow/summary.sh "<cells>" "<cell checks>" "<library checks>" ["<block checks>"]
# A check that left no result (its prerequisite failed) counts as failed.
# Exit status: 0 when nothing failed.
set -u
cells=$1; cell_checks=$2; lib_checks=$3; block_checks=${4:-}
R=build/results
pass=0; fail=0
line() {
    if [ -s "$1" ]; then l=$(cat "$1"); else l="FAIL $2 $3: not run (a prerequisite failed)"; fi
    echo "$l"
    case "$l" in PASS*) pass=$((pass + 1));; *) fail=$((fail + 1));; esac
}
for c in $cells; do
    for k in $cell_checks; do line "$R/$c/$k.result" "$k" "$c"; done
done
for k in $lib_checks; do line "$R/lib/$k.result" "$k" lib; done
# the demonstration block (flow/block.mk)
for k in $block_checks; do line "$R/block/$k.result" "$k" block; done
# planted faults: every row that ran, and each cell's harness self-test
for f in "$R"/faults/*.result; do [ -e "$f" ] && line "$f" fault faults; done
for c in $cells; do
    [ -s "$R/faults/selftest.$c.result" ] || line "$R/faults/selftest.$c.result" fault_selftest "$c"
done
# timing report: build stages and checks, wall seconds
{
    echo "# stage cell seconds [status]  (wall time of each build stage and check)"
    cat build/times/*.time 2>/dev/null
    cat $R/*/*.time 2>/dev/null
} > build/timing.txt
echo "timing report: build/timing.txt ($(($(wc -l < build/timing.txt) - 1)) stages)"
echo "$pass passed, $fail failed" | tee build/summary.txt
[ $fail -eq 0 ]
