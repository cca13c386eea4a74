#!/bin/bash
# Run one build stage, print a progress line and record its wall and CPU time.
#   flow/timed.sh <stage> <cell> <log|-> -- command args...
# The command's output goes to <log> ("-": the terminal). Records
# "<stage> <cell> <wall> <cpu> <ok|failed>" in build/times/<stage>.<cell>.time
# and a progress line in build/timing.txt (flow/timing.sh); exits with the
# command's status.
set -u
. "$(dirname "$0")/timing.sh"
stage=$1; cell=$2; log=$3; shift 3
[ "$1" = "--" ] && shift
mkdir -p build/times
echo "[$(date +%H:%M:%S)] start $stage $cell"
timed_run "build/times/$stage.$cell.time" "$stage" "$cell" "$log" "$@"
rc=$?
read -r _ _ wall cpu _ < "build/times/$stage.$cell.time"
echo "[$(date +%H:%M:%S)] $([ $rc -eq 0 ] && echo done || echo FAILED) $stage $cell (wall $wall s, cpu $cpu s)"
exit $rc
