# char/bench.tcl -- setup/hold bench shared by char/char.tcl and char/compare.tcl (sourced by both).
# Written for the Rastel library.
#
# The procs write ngspice .control text; the caller provides:
#   procs   g {x} (number format), pwl {pts} (PWL list text), emit {args} (append a line to
#           the control text), tran_text {tstep tstop ...} (a transient with retry)
#   globals V (supply, V), vh v10 v90 (50/10/90 % of V), tstep (transient step, s), Lx (extra CLK edges from D to Q over a
#           flip-flop: latency - 1), tol (bisection resolution, s)
# and a deck with sources VC (node clk), VD (node d) as PWL and the cell's Q on node q.
#
# lo_ok: a pass at the lower bound is accepted (the result is then the lower bound, conservative);
# otherwise it is an error (the search window does not bracket the answer).
proc bisect {tag lo hi body {lo_ok 0}} {
    global tol
    emit "set ref = 1"
    emit "set o = [g $hi]"
    emit $body
    emit "if pass eq 0"
    emit "  echo \"ERROR $tag: upper bound [g $hi] does not pass (d=\$&d)\""
    emit "end"
    emit "set ref = \"\$&d\""
    emit "destroy all"
    emit "set o = [g $lo]"
    emit $body
    emit "set lo = [g $lo]"
    emit "set hi = [g $hi]"
    emit "if pass"
    emit "  set lopass = 1"
    emit "else"
    emit "  set lopass = 0"
    emit "end"
    emit "destroy all"
    emit "let dif = \$hi - \$lo"
    emit "let lp = \$lopass"
    emit "if lp"
    if {$lo_ok} {
        emit "  echo \"NOTE $tag: lower bound [g $lo] passes, reported as the result\""
        emit "  set hi = \$lo"
        emit "  let dif = 0"
    } else {
        emit "  echo \"ERROR $tag: lower bound [g $lo] passes\""
    }
    emit "end"
    emit "while dif gt [g $tol]"
    emit "  let o = (\$lo + \$hi)/2"
    emit "  set o = \"\$&o\""
    emit $body
    emit "  if pass"
    emit "    set hi = \$o"
    emit "  else"
    emit "    set lo = \$o"
    emit "  end"
    emit "  destroy all"
    emit "  let dif = \$hi - \$lo"
    emit "end"
    emit "echo \"RES $tag \$hi \$ref\""
}

# Body for a setup/hold run. kind: setup|hold, dir: rise|fall (the D transition being constrained)
# Search window of one setup/hold point: +-hi around the edge. The upper bound
# must be relaxed (its CLK->Q is the reference), so the window grows with the
# D and CLK ramps and with the supply (delays scale about as (1.8/V)^2).
# Widest results seen (ss_100C_1v60): setup 0.59 ns at D slew 1.5 ns, where hi
# is 2.4 ns.
proc constraint_window {cs ds} {
    global V
    set rc [expr {$cs * 1e-9 / 0.6}]
    set rd [expr {$ds * 1e-9 / 0.6}]
    return [expr {(0.6e-9 + 0.5*$rd + 0.5*$rc) * (1.8/$V) * (1.8/$V)}]
}
proc constraint_body {kind dir cs ds hi} {
    global V vh v10 v90 tstep Lx
    set rc [expr {$cs * 1e-9 / 0.6}]
    set rd [expr {$ds * 1e-9 / 0.6}]
    # E0 only captures the old D: its ramps are fast whatever the slew under test
    set r0 [expr {0.05e-9 / 0.6}]
    set a 0.2e-9
    # room before c1 for the earliest D event (setup at +hi, hold at -hi after the D pre-change)
    # (hold needs a second D ramp before c1: the pre-change to the old value)
    set b [expr {$a + 2*$r0 + 0.6e-9 + $hi + ($kind eq "hold" ? 2 : 1)*$rd + 0.5e-9}]
    set c1 [expr {$b + $rc / 2}]
    # end: hold watches Q until the latest D event (+hi) has settled; setup
    # needs only the edge under test (a later D change cannot reach Q)
    if {$kind eq "hold"} {
        set tstop [expr {$c1 + $hi + $rd + 1.5e-9 * (1.8/$V) * (1.8/$V)}]
    } else {
        set tstop [expr {$c1 + $rc + 1.5e-9 * (1.8/$V) * (1.8/$V)}]
    }
    set cpts [list 0 0 $a 0 [expr {$a+$r0}] $V [expr {$a+$r0+0.6e-9}] $V [expr {$a+2*$r0+0.6e-9}] 0 $b 0 [expr {$b+$rc}] $V]
    # Q is observed at the edge starting at tqb (50 % at cq): c1, or N-1 edges later
    set tqb $b; set cq $c1
    if {$Lx > 0} {
        set hh [expr {1.0e-9 * (1.8/$V) * (1.8/$V)}]
        set t [expr {$b + $rc}]
        for {set k 0} {$k < $Lx} {incr k} {
            lappend cpts [expr {$t+$hh}] $V [expr {$t+$hh+$rc}] 0 [expr {$t+2*$hh+$rc}] 0 [expr {$t+2*$hh+2*$rc}] $V
            set tqb [expr {$t+2*$hh+$rc}]
            set t [expr {$t+2*$hh+2*$rc}]
        }
        set cq [expr {$tqb + $rc / 2}]
        set tstop [expr {max($tstop, $cq + $rc + 1.5e-9 * (1.8/$V) * (1.8/$V))}]
    }
    # D event: rising for dir=rise. Setup: Q goes to the new value; hold: Q takes the OLD value.
    set dnew [expr {$dir eq "rise" ? $V : 0}]
    set dold [expr {$dir eq "rise" ? 0 : $V}]
    set out {}
    if {$kind eq "setup"} {
        # D = dold from start (E0 captures it), event at c1 - o
        append out "let ts = [g [expr {$c1 - $rd/2}]] - \$o\n"
        append out "let te = ts + [g $rd]\n"
        append out "set ts = \"\$&ts\"\nset te = \"\$&te\"\n"
        append out "alter @vd\[pwl\] = \[ 0 [g $dold] \$ts [g $dold] \$te [g $dnew] \]\n"
        set qdir [expr {$dir eq "rise" ? "RISE" : "FALL"}]
        set qfinal $dnew
    } else {
        # D = dnew at E0 (Q = dnew), pre-change to dold in the low phase, event back to dnew at c1 + o
        set tp [expr {$a + 2*$r0 + 0.7e-9}]
        append out "let ts = [g [expr {$c1 - $rd/2}]] + \$o\n"
        append out "let te = ts + [g $rd]\n"
        append out "set ts = \"\$&ts\"\nset te = \"\$&te\"\n"
        append out "alter @vd\[pwl\] = \[ 0 [g $dnew] [g $tp] [g $dnew] [g [expr {$tp+$rd}]] [g $dold] \$ts [g $dold] \$te [g $dnew] \]\n"
        set qdir [expr {$dir eq "rise" ? "FALL" : "RISE"}]
        set qfinal $dold
    }
    append out "alter @vc\[pwl\] = \[ [pwl $cpts] \]\n"
    append out "[tran_text $tstep $tstop]\n"
    append out "let tq = -1\n"
    append out "meas tran tq WHEN v(q)=[g $vh] $qdir=1 TD=[g $tqb]\n"
    append out "meas tran qe FIND v(q) AT=[g [expr {$tstop - 1e-12}]]\n"
    append out "let d = tq - [g $cq]\n"
    if {$qfinal > 0} { set fin "qe gt [g $v90]" } else { set fin "qe lt [g $v10]" }
    append out "let pass = (tq gt 0) and (d le 1.1*\$ref) and ($fin)"
    return $out
}

