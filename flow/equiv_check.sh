#!/bin/sh
# flow/equiv_check.sh <liberty> "<synchroniser cells>" <lef files...> -- no tool may swap a
# synchroniser and a flop. The synchronisers (the Makefile names them: cells whose char.args has
# -latency N > 1 or -rsync) are modelled in the Liberty as one flop each, so their function
# matches a flop's. Each must be in the Liberty with dont_use : true and a cell_footprint that no
# other cell has, and:
#   1. OpenROAD (report_equiv_cells, with and without -match_cell_footprint) lists no other cell
#      as equivalent to a synchroniser, and no synchroniser as equivalent to any flop of the
#      library;
#   2. Yosys dfflibmap, offered only the synchronisers (every other cell of the Liberty excluded
#      with -dont_use), maps no internal flop type to one (dfflibmap -info).
# Prints PASS/FAIL equiv <liberty>; exit 0/1 (2: usage or a tool missing).
set -u
[ $# -ge 3 ] || { echo "usage: equiv_check.sh <liberty> \"<synchroniser cells>\" <lef files...>"; exit 2; }
lib=$(cd "$(dirname "$1")" && pwd)/$(basename "$1"); syncs=$2; shift 2
[ -n "$syncs" ] || { echo "FAIL equiv: no synchroniser named"; exit 2; }
for t in openroad yosys; do command -v $t >/dev/null 2>&1 || { echo "FAIL equiv: $t not on PATH"; exit 2; }; done
[ -s "$lib" ] || { echo "FAIL equiv: no $lib"; exit 2; }
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
tlef=$pdk/techlef/sky130_fd_sc_hd__nom.tlef
[ -s "$tlef" ] && [ -s "$pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" ] || { echo "FAIL equiv: no $tlef or hd Liberty"; exit 2; }
work=$(mktemp -d); trap 'rm -rf "$work"' EXIT
# cells of the Liberty and their footprints
awk '/^[ \t]*cell[ \t]*\(/ { gsub(/.*cell[ \t]*\([ \t]*"?|"?[ \t]*\).*/, ""); c = $0 }
     /cell_footprint/ && c != "" { f = $0; gsub(/.*:[ \t]*"|";.*/, "", f); print c, f; c = "" }' "$lib" > "$work/cells"
flops=$(awk -v s=" $syncs " 'index(s, " " $1 " ") == 0 { print $1 }' "$work/cells")
bad=""
# every synchroniser: in the Liberty, dont_use, a footprint of its own
for c in $syncs; do
    fp=$(awk -v c="$c" '$1 == c { print $2 }' "$work/cells")
    if [ -z "$fp" ]; then bad="$bad; $c is not in the Liberty (or has no cell_footprint)"; continue; fi
    n=$(awk -v f="$fp" '$2 == f' "$work/cells" | wc -l)
    [ "$n" -eq 1 ] || bad="$bad; $c shares its cell_footprint \"$fp\" with $((n - 1)) other cell(s)"
    awk -v c="$c" '/^[ \t]*cell[ \t]*\(/ { inc = index($0, "\"" c "\"") > 0 } inc && /dont_use[ \t]*:[ \t]*true/ { f = 1 } END { exit !f }' "$lib" \
        || bad="$bad; $c has no dont_use : true"
done
# ---- OpenROAD: a netlist with one instance of every cell, linked; equivalents of each
{
    echo "module top();"
    i=0; for c in $syncs $flops; do echo "  $c u$i ();"; i=$((i + 1)); done
    echo "endmodule"
} > "$work/top.v"
{
    echo "read_lef $tlef"
    echo "read_lef $pdk/lef/sky130_fd_sc_hd.lef"
    for l in "$@"; do echo "read_lef $l"; done
    # the kit's hd Liberty as well: the resizer needs its buffers, and a kit flop that matched a
    # synchroniser would be a swap risk too
    echo "read_liberty $pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    echo "read_liberty $lib"
    echo "read_verilog $work/top.v"
    echo "link_design top"
    for c in $syncs $flops; do
        echo "puts \"EQUIV $c\"; report_equiv_cells $c"
        echo "puts \"EQUIVFP $c\"; report_equiv_cells -match_cell_footprint $c"
    done
} > "$work/eq.tcl"
openroad -exit -no_init -no_splash "$work/eq.tcl" > "$work/openroad.log" 2>&1 \
    || { echo "FAIL equiv $lib: openroad failed: $(grep -m1 -i error "$work/openroad.log")"; exit 1; }
# per reported cell: the cells listed as its equivalents
awk '/^EQUIV/ { cur = $2; next } /^rastel__|^sky130_/ && cur != "" && $1 != cur { print cur, $1 }' "$work/openroad.log" | sort -u > "$work/pairs"
for c in $syncs; do
    grep -q "^EQUIV $c\$" "$work/openroad.log" || bad="$bad; OpenROAD did not report $c"
done
while read -r a b; do
    case " $(echo $syncs) " in *" $a "*|*" $b "*) bad="$bad; OpenROAD finds $b equivalent to $a";; esac
done < "$work/pairs"
# ---- Yosys: only the synchronisers on offer (every other cell excluded); dfflibmap -info
# prints the cell it would map each internal flop type to
du=""; for c in $flops; do du="$du -dont_use $c"; done
yosys -p "dfflibmap -info$du -liberty $lib" > "$work/yosys.log" 2>&1 \
    || { echo "FAIL equiv $lib: yosys failed: $(grep -m1 -i error "$work/yosys.log")"; exit 1; }
grep -q "final dff/dlatch cell mappings" "$work/yosys.log" \
    || { echo "FAIL equiv $lib: yosys dfflibmap printed no mapping list"; exit 1; }
for c in $syncs; do
    m=$(grep -E "^[[:space:]]*\\\\?$c[[:space:]]+_(DFF|DLATCH)" "$work/yosys.log" | awk '{ print "$" $2 }' | tr '\n' ' ')
    [ -n "$m" ] && bad="$bad; Yosys dfflibmap would map ${m% } to $c"
done
if [ -n "$bad" ]; then echo "FAIL equiv $(basename "$lib"):${bad#;}"; exit 1; fi
echo "PASS equiv $(basename "$lib"): no flop equivalent to $(echo $syncs | tr ' ' ',') (OpenROAD), none mapped to them (Yosys)"
