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
# the harness self-test runs on one cell (flow/faults.tcl): one result must exist
ls "$R"/faults/selftest.*.result >/dev/null 2>&1 || line "$R/faults/selftest.none.result" fault_selftest faults
echo "timing report: build/timing.txt ($(grep -c elapsed build/timing.txt 2>/dev/null || echo 0) stages)"
# the figures not yet met (flow/targets.tcl, docs/targets.md), printed at the end of every run
if [ ! -e build/targets_unmet.txt ]; then
    echo "FAIL targets: the list of target figures was not generated (flow/targets.tcl)"; fail=$((fail + 1))
elif [ -n "$(tr -d '[:space:]' < build/targets_unmet.txt)" ]; then
    echo "unmet target figures ($(grep -c . build/targets_unmet.txt), docs/targets.md; no release tag while any is listed):"
    cat build/targets_unmet.txt
else
    echo "unmet target figures: none listed (docs/targets.md)"
fi
echo "$pass passed, $fail failed" | tee build/summary.txt
[ $fail -eq 0 ]
