#!/bin/sh
# flow/block/lvs.sh <layout.spice> <powered.v> <outdir> "<rastel cells>"
# Netgen LVS of the block: Magic's extraction of the merged final GDS against the
# routed design's powered netlist (escaped names renamed), with the kit hd SPICE
# and the Rastel cells' hand CDL as the cell netlists, kit setup sky130A_setup.tcl.
# PASS only when the report's final result is "Circuits match uniquely.", with no
# "Property errors were found", no "do not match" and no failed pin matching
# (netgen always exits 0). Prints one line: PASS lvs <top> / FAIL lvs <top>: why.
# Writes <outdir>/lvs.{tcl,out,json,log}.
set -u
[ $# -eq 4 ] || { echo "usage: lvs.sh <layout.spice> <powered.v> <outdir> <cells>"; exit 2; }
top=rastel_gray_cross
fail() { echo "FAIL lvs $top: $*"; exit 1; }
repo=$(cd "$(dirname "$0")/../.." && pwd)
abs() { echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
[ -s "$1" ] || fail "no layout netlist $1"
[ -s "$2" ] || fail "no powered netlist $2"
lay=$(abs "$1"); src=$(abs "$2"); cells=$4
mkdir -p "$3"; out=$(cd "$3" && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[ -r "$setup" ] && [ -r "$hd" ] || fail "kit netgen setup or hd SPICE missing under $PDK_ROOT"
rm -f "$out/lvs.out" "$out/lvs.json" "$out/lvs.log"
{
    echo "set l [readnet spice {$lay}]"
    echo "set s [readnet spice {$hd}]"
    for c in $cells; do echo "readnet spice {$repo/cells/$c/$c.cdl} \$s"; done
    echo "readnet verilog {$src} \$s"
    echo "lvs \"\$l $top\" \"\$s $top\" {$setup} {$out/lvs.out} -json"
} > "$out/lvs.tcl"
(cd "$out" && netgen -batch source "$out/lvs.tcl") > "$out/lvs.log" 2>&1 </dev/null
rc=$?
[ $rc -eq 0 ] || fail "netgen exited $rc (see $out/lvs.log)"
[ -s "$out/lvs.out" ] || fail "no report (see $out/lvs.log)"
cl=$(grep -E "^Circuit 1 contains [0-9]+ devices, Circuit 2 contains [0-9]+ devices" "$out/lvs.log" | tail -1)
sum="top cell: layout $(echo "$cl" | awk '{print $4}') / netlist $(echo "$cl" | awk '{print $9}') devices (instances)"
grep -q "Netlists do not match" "$out/lvs.out" && fail "Netlists do not match ($sum; see $out/lvs.out)"
grep -q "failed pin matching" "$out/lvs.out" "$out/lvs.log" && fail "Top level cell failed pin matching ($sum; see $out/lvs.out)"
# a pin that both sides have but on different nets (a label of an internal
# node in a cell's GDS that became a pin is resolved by netgen, not marked)
grep -q "\*\*Mismatch\*\*" "$out/lvs.out" && fail "pin mismatch ($sum; see $out/lvs.out)"
grep -q "Property errors were found" "$out/lvs.out" && fail "Property errors were found ($sum; see $out/lvs.out)"
final=$(grep "Final result" "$out/lvs.out" | tail -1)
echo "$final" | grep -q "Circuits match uniquely\." || fail "final result is not a unique match: '${final:-none}' ($sum)"
echo "lvs: $final $sum"
echo "PASS lvs $top"
exit 0
