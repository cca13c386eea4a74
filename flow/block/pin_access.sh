#!/bin/sh
# flow/block/pin_access.sh <outdir> "<rastel cells>"
# Router pin access of every signal pin of every Rastel cell (flow/block/pin_access.tcl),
# one OpenROAD run per cell and pin (the router stops at the first pin it cannot
# reach, so pins are tried alone), in both row orientations. The hd cells
# sky130_fd_sc_hd__dfxtp_1 and __dfrtp_1 run first as controls: if any of their
# pins has no access, the harness itself is broken and the check fails.
# Does not need the whole block: it tells early which pins the router can't reach.
# Prints one line per missing pin and PASS/FAIL pin_access block.
set -u
[ $# -eq 2 ] || { echo "usage: pin_access.sh <outdir> <cells>"; exit 2; }
repo=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$1"; out=$(cd "$1" && pwd); cells=$2
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
pd=$FLOW_HOME/platforms/sky130hd
[ -d "$pd" ] || { echo "FAIL pin_access block: no sky130hd platform under $FLOW_HOME"; exit 1; }
lefs=""; for c in $cells; do lefs="$lefs $repo/lef/$c.lef"; [ -s "$repo/lef/$c.lef" ] || { echo "FAIL pin_access block: no lef/$c.lef"; exit 1; }; done
pins_of() {  # signal pins of a cell: from our LEF, or the hd merged LEF for controls
    f=$repo/lef/$1.lef; [ -s "$f" ] || f=$pd/lef/sky130_fd_sc_hd_merged.lef
    awk -v c="$1" '$1=="MACRO"{m=($2==c)} m && $1=="PIN"{p=$2} m && $1=="USE" && $2=="SIGNAL" {print p}' "$f"
}
bad=0; ctrl_bad=0; n=0; missing=""
for c in sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_1 $cells; do
    for p in $(pins_of "$c"); do
        log=$out/$c.$p.log
        CELLS=$c LEFS="$lefs" PLATFORM_DIR=$pd OUT=$out PIN=$p \
            openroad -exit -no_init -no_splash "$repo/flow/block/pin_access.tcl" > "$log" 2>&1 </dev/null
        rc=$?
        nok=$(grep -c "^ACCESS $c [A-Z0-9]* $p ok$" "$log")
        n=$((n + 1))
        if [ $rc -ne 0 ] || [ "$nok" -ne 2 ]; then
            echo "no router access: $c/$p ($nok of 2 orientations, openroad exit $rc, log $log)"
            case $c in sky130_fd_sc_hd__*) ctrl_bad=1 ;; *) bad=1; missing="$missing $c/$p" ;; esac
        fi
    done
done
[ $ctrl_bad -eq 0 ] || { echo "FAIL pin_access block: an hd control pin has no access (harness broken)"; exit 1; }
[ $bad -eq 0 ] || { echo "FAIL pin_access block: no router access point for$missing"; exit 1; }
echo "PASS pin_access block: $n pins (hd controls included) reachable in R0 and MX"
