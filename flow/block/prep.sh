#!/bin/sh
# flow/block/prep.sh "<cells>" <build dir>
# Inputs of the block flow: stops with one message (exit 1) when a view is missing.
#  - rastel__rsync_1 must be in the library (each domain's reset comes through it);
#  - every cell needs its committed LEF, its GDS from the layout build, its Verilog
#    model and CDL, and must be in the committed tt and ss Liberty;
#  - writes <build>/rtl/rastel_wrap.v (rx_<cell> wrappers, gen_cells.tcl) and
#    <build>/cells.txt, and checks the tools the block needs.
set -u
cells=$1; bb=$2
repo=$(cd "$(dirname "$0")/../.." && pwd)
die() { echo "block: $*"; exit 1; }
case " $cells " in
    *" rastel__rsync_1 "*) ;;
    *) die "rastel__rsync_1 is not in cells/ (the block releases each domain's reset through it); library: $cells" ;;
esac
for t in openroad yosys sta magic netgen klayout iverilog vvp; do
    command -v $t >/dev/null 2>&1 || die "missing tool: $t"
done
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -r "$FLOW_HOME/Makefile" ] || die "OpenROAD-flow-scripts not found (FLOW_HOME=$FLOW_HOME)"
for c in $cells; do
    for f in lef/$c.lef build/$c/$c.gds cells/$c/$c.v cells/$c/$c.cdl; do
        [ -s "$repo/$f" ] || die "$c: $f is missing"
    done
    for k in tt_025C_1v80 ss_100C_1v60; do
        grep -q "cell (\"$c\")" "$repo/lib/rastel__$k.lib" || die "$c is not in lib/rastel__$k.lib"
    done
done
mkdir -p "$bb/rtl"
msg=$(tclsh "$repo/flow/block/gen_cells.tcl" -cells "$cells" -rtl "$repo/flow/block/gray_cross.v" \
    -out "$bb/rtl/rastel_wrap.v" -list "$bb/cells.txt" 2>&1) || die "$(echo "$msg" | head -n 1)"
echo "$msg"
# checksum of every input of the flow; replaced only when it changes
sums=$( (cd "$repo" && for c in $cells; do
            sha256sum lef/$c.lef build/$c/$c.gds cells/$c/$c.v cells/$c/$c.cdl
        done; sha256sum lib/rastel__tt_025C_1v80.lib lib/rastel__ss_100C_1v60.lib \
            flow/block/gray_cross.v flow/block/constraint.sdc flow/block/config.mk) ; \
        sha256sum "$bb/rtl/rastel_wrap.v" | sed "s|$bb/||")
if [ -s "$bb/inputs.sha" ] && [ "$(cat "$bb/inputs.sha")" = "$sums" ]; then
    echo "block: inputs unchanged"
else
    echo "$sums" > "$bb/inputs.sha.tmp" && mv "$bb/inputs.sha.tmp" "$bb/inputs.sha"
    echo "block: inputs recorded in $bb/inputs.sha"
fi
echo "PASS inputs block: $(echo $cells | wc -w) cells, wrappers $bb/rtl/rastel_wrap.v"
