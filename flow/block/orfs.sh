#!/bin/sh
# flow/block/orfs.sh <repo> <block build dir> "<cells>"
# Places and routes the block with OpenROAD-flow-scripts (sky130hd), WORK_HOME
# <build>/orfs (outside $FLOW_HOME), configuration flow/block/config.mk. Reruns
# only when <build>/inputs.sha is newer than the last complete run
# (<build>/orfs.done). The flow's make runs without the calling make's
# MAKEFLAGS (no -k, -j or variable overrides leak into it). Prints one line: PASS flow block / FAIL flow block: the
# flow's first error (e.g. a pin the router cannot reach). Log: <build>/orfs.log.
set -u
[ $# -eq 3 ] || { echo "usage: orfs.sh <repo> <build dir> <cells>"; exit 2; }
repo=$1; bb=$repo/$2; cells=$3
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
res=$bb/orfs/results/sky130hd/rastel_gray_cross/base
if [ -e "$bb/orfs.done" ] && [ "$bb/orfs.done" -nt "$bb/inputs.sha" ] && [ -s "$res/6_final.odb" ]; then
    echo "PASS flow block: up to date ($(cat "$bb/orfs.done"))"; exit 0
fi
[ -s "$bb/sky130hd_block.lyt" ] || { echo "FAIL flow block: no $bb/sky130hd_block.lyt (prep.sh)"; exit 1; }
rm -rf "$bb/orfs" "$bb/orfs.done"
mkdir -p "$bb/orfs"
t0=$(date +%s)
( cd "$bb/orfs" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES TMPDIR=/tmp make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$repo/flow/block/config.mk" WORK_HOME="$bb/orfs" \
    REPO="$repo" BLOCK_BUILD="$bb" BLOCK_CELLS="$cells" NUM_CORES="$("$repo/flow/ncores.sh")" \
    KLAYOUT_TECH_FILE="$bb/sky130hd_block.lyt" ) > "$bb/orfs.log" 2>&1
rc=$?
t=$(( $(date +%s) - t0 ))
if [ $rc -ne 0 ]; then
    n=$(grep -c 'ERROR' "$bb/orfs.log")
    echo "FAIL flow block: OpenROAD flow stopped after ${t} s, $n errors, first: $(grep -m1 'ERROR' "$bb/orfs.log") (log $bb/orfs.log)"
    exit 1
fi
for f in 6_final.gds 6_final.odb 6_final.v 6_final.spef; do
    [ -s "$res/$f" ] || { echo "FAIL flow block: the flow wrote no $f"; exit 1; }
done
echo "flow ${t} s" > "$bb/orfs.done"
echo "PASS flow block: routed in ${t} s"
