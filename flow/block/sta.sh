#!/bin/sh
# flow/block/sta.sh tt|ss <results dir> <outdir>
# OpenSTA on the routed block (6_final.v, 6_final.spef, 6_final.sdc) with the kit hd
# Liberty and the committed Rastel Liberty of the corner:
#   tt: sky130_fd_sc_hd__tt_025C_1v80 + lib/rastel__tt_025C_1v80.lib
#   ss: sky130_fd_sc_hd__ss_100C_1v60 + lib/rastel__ss_100C_1v60.lib
# PASS when each clock domain (wclk, rclk) has setup and hold slack >= 0, every
# net carries parasitics, sta reports no error, no unconstrained endpoint and no
# unclocked register. Prints one line: PASS/FAIL timing_<corner> block: figures.
set -u
[ $# -eq 3 ] || { echo "usage: sta.sh tt|ss <results dir> <outdir>"; exit 2; }
corner=$1; res=$2; mkdir -p "$3"; out=$(cd "$3" && pwd)
repo=$(cd "$(dirname "$0")/../.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
case $corner in
    tt) k=tt_025C_1v80 ;;
    ss) k=ss_100C_1v60 ;;
    *) echo "FAIL timing_$corner block: unknown corner"; exit 1 ;;
esac
hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$k.lib
log=$out/$corner.log
LIBS="$hd $repo/lib/rastel__$k.lib" NETLIST=$res/6_final.v SPEF=$res/6_final.spef SDC=$res/6_final.sdc \
    sta -no_init -no_splash -exit "$repo/flow/block/sta.tcl" > "$log" 2>&1
rc=$?
dom=$(grep '^DOMAIN' "$log" | sed 's/^DOMAIN //' | tr '\n' ';')
errs=$(grep -cE '^(Error|\[ERROR)' "$log")
warn=$(grep -E '^Warning' "$log" | grep -v 'no_init' | head -n 3 | tr '\n' ';')
unc=$(grep -ciE 'unconstrained endpoint|no clock|unclocked' "$log")
unann=$(sed -n 's/^UNANNOTATED_LOADED \([0-9]*\)$/\1/p' "$log")
neg=$(grep '^DOMAIN' "$log" | awk '{if ($4 < 0 || $6 < 0 || $4 !~ /^-?[0-9.]+$/ || $6 !~ /^-?[0-9.]+$/) n++} END{print n+0}')
ndom=$(grep -c '^DOMAIN' "$log")
if [ $rc -ne 0 ] || [ "$errs" -ne 0 ] || [ "$ndom" -ne 2 ] || [ "$neg" -ne 0 ] || [ "$unc" -ne 0 ] \
   || [ "${unann:-1}" -ne 0 ] || [ -n "$warn" ]; then
    echo "FAIL timing_$corner block: rc=$rc errors=$errs domains=$ndom negative=$neg unconstrained=$unc unannotated=${unann:-?} $dom $warn (log $log)"
    exit 1
fi
echo "timing $corner (slack ns, worst path per domain): $dom"
echo "PASS timing_$corner block: $dom"
exit 0
