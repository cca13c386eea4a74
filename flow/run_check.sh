#!/bin/sh
# Run one check, record its result line and wall time; never stop make.
#   flow/run_check.sh <check> <cell> -- command args...
# Writes build/results/<cell>/<check>.result (one line: PASS/FAIL <check> <cell>...),
# the full output beside it in .log, and "<check> <cell> <seconds>" in .time.
set -u
check=$1; cell=$2; shift 2
[ "$1" = "--" ] && shift
dir=build/results/$cell
mkdir -p "$dir"
log=$dir/$check.log
t0=$(date +%s%N)
"$@" > "$log" 2>&1
rc=$?
t1=$(date +%s%N)
ms=$(( (t1 - t0) / 1000000 ))
printf '%s %s %d.%03d\n' "$check" "$cell" $((ms / 1000)) $((ms % 1000)) > "$dir/$check.time"
if [ $rc -eq 0 ]; then
    echo "PASS $check $cell" > "$dir/$check.result"
else
    why=$(grep -E '^FAIL|ERROR|rror' "$log" | tail -n 1)
    [ -n "$why" ] || why=$(tail -n 1 "$log")
    echo "FAIL $check $cell: exit $rc: $why" > "$dir/$check.result"
fi
cat "$dir/$check.result"
exit 0
