#!/bin/sh
# Run one build stage, print a progress line and record its wall time.
#   flow/timed.sh <stage> <cell> <log|-> -- command args...
# The command's output goes to <log> ("-": the terminal). Records the time
# in build/times/<stage>.<cell>.time; exits with the command's status.
set -u
stage=$1; cell=$2; log=$3; shift 3
[ "$1" = "--" ] && shift
mkdir -p build/times
echo "[$(date +%H:%M:%S)] start $stage $cell"
t0=$(date +%s%N)
if [ "$log" = "-" ]; then "$@"; else "$@" > "$log" 2>&1; fi
rc=$?
t1=$(date +%s%N)
ms=$(( (t1 - t0) / 1000000 ))
printf '%s %s %d.%03d %s\n' "$stage" "$cell" $((ms / 1000)) $((ms % 1000)) \
    "$([ $rc -eq 0 ] && echo ok || echo failed)" > "build/times/$stage.$cell.time"
echo "[$(date +%H:%M:%S)] $([ $rc -eq 0 ] && echo done || echo FAILED) $stage $cell ($((ms / 1000)).$((ms % 1000 / 100)) s)"
exit $rc
