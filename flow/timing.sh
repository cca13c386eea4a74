# flow/timing.sh -- sourced by flow/timed.sh and flow/run_check.sh (bash).
# timed_run <time file> <stage> <cell> <log|-> cmd args...
#   runs the command (output to <log>, "-": the terminal), writes
#   "<stage> <cell> <wall s> <cpu s> <ok|failed>" to <time file> (CPU: user +
#   sys of the command and its children), and appends a progress line to
#   build/timing.txt: elapsed time of the run (from build/times/start, written
#   by make check) and an estimate of the time left, from the CPU seconds
#   already spent against those of the last full run on record
#   (docs/budget.md, "expected_cpu_s") shared over the machine's cores.
# Returns the command's status.
# CPU seconds (user + sys) of the finished children of this shell; `times`
# must run in this shell (not in a $(...) subshell), so it writes to a file
cpu_s_read() {
    sed -n 2p "$1" | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); sub("s", "", a[2]); s += a[1] * 60 + a[2] } printf "%.3f", s }'
}
timed_run() {
    tf=$1; stage=$2; cell=$3; log=$4; shift 4
    tmpt=$(mktemp); times > "$tmpt"; c0=$(cpu_s_read "$tmpt"); t0=$(date +%s%N)
    if [ "$log" = "-" ]; then "$@"; else "$@" > "$log" 2>&1; fi
    rc=$?
    t1=$(date +%s%N); times > "$tmpt"; c1=$(cpu_s_read "$tmpt"); rm -f "$tmpt"
    ms=$(( (t1 - t0) / 1000000 ))
    cpu=$(awk -v a="$c0" -v b="$c1" 'BEGIN { printf "%.3f", b - a }')
    st=$([ $rc -eq 0 ] && echo ok || echo failed)
    printf '%s %s %d.%03d %s %s\n' "$stage" "$cell" $((ms / 1000)) $((ms % 1000)) "$cpu" "$st" > "$tf"
    progress_line "$stage" "$cell" "$ms" "$cpu" "$st"
    return $rc
}
progress_line() {
    mkdir -p build/times
    [ -s build/times/start ] || return 0
    now=$(date +%s)
    read -r start < build/times/start
    exp=$(sed -n 's/^.*expected_cpu_s[^0-9]*\([0-9][0-9]*\).*$/\1/p' docs/budget.md 2>/dev/null | head -n 1)
    done_cpu=$(cat build/times/*.time build/results/*/*.time 2>/dev/null | awk '{ s += $4 } END { printf "%.0f", s }')
    n=$(flow/ncores.sh)
    el=$((now - start))
    if [ -n "$exp" ] && [ "$exp" -gt 0 ]; then
        left=$(awk -v e="$exp" -v d="$done_cpu" -v n="$n" 'BEGIN { l = (e - d) / n; if (l < 0) l = 0; printf "~%.0f min left (estimate)", l / 60 }')
    else
        left="no estimate (no docs/budget.md)"
    fi
    printf '[%s] %4d:%02d elapsed  %-22s %-18s wall %8.1f s  cpu %8.1f s  %s; %s\n' "$(date +%H:%M:%S)" \
        $((el / 60)) $((el % 60)) "$1" "$2" "$(awk -v m="$3" 'BEGIN { print m / 1000 }')" "$4" "$5" "$left" >> build/timing.txt
}
