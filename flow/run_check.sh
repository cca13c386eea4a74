#!/bin/bash
# Run one check, record its result line and wall/CPU time; never stop make.
#   flow/run_check.sh <check> <cell> -- command args...
# Writes build/results/<cell>/<check>.result (one line: PASS/FAIL <check> <cell>...),
# the full output beside it in .log, and "<check> <cell> <wall> <cpu> <ok|failed>"
# in .time (flow/timing.sh, which also adds a progress line to build/timing.txt).
set -u
. "$(dirname "$0")/timing.sh"
check=$1; cell=$2; shift 2
[ "$1" = "--" ] && shift
dir=build/results/$cell
mkdir -p "$dir"
log=$dir/$check.log
timed_run "$dir/$check.time" "$check" "$cell" "$log" "$@"
rc=$?
if [ $rc -eq 0 ]; then
    echo "PASS $check $cell" > "$dir/$check.result"
else
    why=$(grep -E '^FAIL|ERROR|rror' "$log" | tail -n 1)
    [ -n "$why" ] || why=$(tail -n 1 "$log")
    echo "FAIL $check $cell: exit $rc: $why" > "$dir/$check.result"
fi
cat "$dir/$check.result"
exit 0
