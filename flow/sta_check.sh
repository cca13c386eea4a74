#!/bin/sh
# flow/sta_check.sh <lib> -- OpenSTA smoke test of one Liberty file (flow/sta_check.tcl on
# tests/cases/sta_dff.v + sta_dff.sdc). Prints one line; exit 0 = pass, 1 = fail, 2 = usage.
# Fails if sta exits nonzero, prints any Warning or Error, reports no path, or a slack is VIOLATED.
# Full log: build/sta/<lib basename>.log
set -u
[ $# -eq 1 ] || { echo "usage: flow/sta_check.sh <lib>"; exit 2; }
repo=$(cd "$(dirname "$0")/.." && pwd)
lib=$1
[ -r "$lib" ] || { echo "FAIL sta_check $lib: cannot read"; exit 1; }
lib=$(cd "$(dirname "$lib")" && pwd)/$(basename "$lib")
mkdir -p "$repo/build/sta"
log="$repo/build/sta/$(basename "$lib" .lib).log"
LIB="$lib" sta -no_init -no_splash -exit "$repo/flow/sta_check.tcl" > "$log" 2>&1
rc=$?
nwarn=$(grep -cE 'Warning|Error' "$log")
npath=$(sed -n 's/^STA_CHECK: \([0-9]*\) paths$/\1/p' "$log")
nslack=$(grep -c 'slack (MET)' "$log")
nviol=$(grep -c 'VIOLATED' "$log")
if [ $rc -ne 0 ] || [ "$nwarn" -ne 0 ] || [ -z "$npath" ] || [ "$npath" -eq 0 ] || [ "$nslack" -eq 0 ] || [ "$nviol" -ne 0 ]; then
    first=$(grep -m1 -E 'Warning|Error' "$log")
    echo "FAIL sta_check $(basename "$lib"): rc=$rc warnings/errors=$nwarn paths=${npath:-none} met=$nslack violated=$nviol ${first:+($first)} log $log"
    exit 1
fi
echo "PASS sta_check $(basename "$lib"): $npath paths, $nslack met, 0 warnings, log $log"
exit 0
