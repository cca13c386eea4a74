#!/bin/sh
# flow/block/magic.sh drc|extract <gds> <top> <outdir>  (Magic batch, flow/block/magic.tcl)
# drc: prints "PASS drc_magic <top>" or FAIL, exit 0/1. extract: exit 0 when written.
set -u
[ $# -eq 4 ] || { echo "usage: magic.sh drc|extract <gds> <top> <outdir>"; exit 2; }
mode=$1; top=$3
repo=$(cd "$(dirname "$0")/../.." && pwd)
gds=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
mkdir -p "$4"; out=$(cd "$4" && pwd)
# remove only this mode's output: drc and extract share the folder, and a drc run must not
# take away an up-to-date extraction that make will not redo
if [ "$mode" = drc ]; then rm -f "$out/$top.drc.txt"; else rm -f "$out/$top.ext.spice"; fi
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
MODE=$mode GDS=$gds TOP=$top OUT=$out magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$repo/flow/block/magic.tcl" \
    < /dev/null > "$out/$mode.log" 2>&1
rc=$?
cat "$out/$mode.log" | grep -E '^magic |rror' | tail -n 5
if [ "$mode" = drc ]; then
    n=$(sed -n 's/^total \([0-9]*\)$/\1/p' "$out/$top.drc.txt" 2>/dev/null)
    if [ $rc -eq 0 ] && [ "$n" = 0 ]; then echo "PASS drc_magic $top"; exit 0; fi
    echo "FAIL drc_magic $top: ${n:-no count} errors, magic exit $rc ($(sed -n 2,4p "$out/$top.drc.txt" 2>/dev/null | tr '\n' ';'))"
    exit 1
fi
[ $rc -eq 0 ] && [ -s "$out/$top.ext.spice" ] || { echo "FAIL extract $top: magic exit $rc (see $out/$mode.log)"; exit 1; }
exit 0
