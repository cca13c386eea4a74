# make bench-char

Output of `make bench-char` (char/bench_char.sh) on 2026-12-16 12:50 UTC, commit
154a0f0, 8 cores. CPU = user + sys of a session and its ngspice
(/usr/bin/time); the runs go one after the other, old new new old.

```
bench-char: rastel__dff_1 tt_025C_1v80; old = char/ at 8f7f658, new = this tree; runs in turn (2 x old, new)
  old run 1: wall   219.6 s  CPU   154.1 s
  new run 1: wall    74.5 s  CPU    58.9 s
  new run 2: wall    46.5 s  CPU    46.8 s
  old run 2: wall   119.5 s  CPU   120.3 s
bench-char: new characterisation 2.60x cheaper in CPU (old 137.2 s, new 52.9 s per run, mean of 2)
figures, old vs new (bounds of lib_equal):
  rise_transition          OUT  worst  1075 % of bound (0.5 %): 0.03963 vs 0.0375
  fall_transition          OUT  worst   686 % of bound (0.5 %): 0.0437 vs 0.0422
datcmp: 2 figure(s) beyond their bounds
step check: new settings vs a 1 ps fixed step on the fastest edges (1 %):
  thresholds               ok   worst     0 % of bound (1 %): 1 vs 1
  cell_rise                ok   worst     4 % of bound (1 %): 0.81141 vs 0.81175
  cell_fall                ok   worst     2 % of bound (1 %): 0.39396 vs 0.39388
  rise_transition          ok   worst    77 % of bound (1 %): 0.03715 vs 0.03744
  fall_transition          ok   worst    41 % of bound (1 %): 0.03394 vs 0.03408
  setup_rise               ok   worst     9 % of bound (4.1 ps): 0.105863 vs 0.105486
  setup_fall               ok   worst     1 % of bound (4.1 ps): 0.100443 vs 0.100468
  hold_rise                ok   worst    52 % of bound (4.1 ps): -0.035863 vs -0.037986
  hold_fall                ok   worst    69 % of bound (4.1 ps): -0.0142255 vs -0.017056
datcmp: equal within the bounds of lib_equal
```
