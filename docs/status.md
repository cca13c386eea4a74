# Status and open work

What is on main, what is not, and what the next session should take first.
Figures are from runs on this machine; each says where it comes from.

## Done

- The spine (issue 2): `rastel__dff_1` with every view and every check in
  `make check` (`.ci/run`): layout script, hand CDL, Verilog model, Magic LEF,
  Liberty at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 from our ngspice runs,
  datasheet; Magic drc(full) and the kit KLayout deck on a tapped cell and a
  two-row abutment array, netgen LVS, device rules, XOR against every hd cell
  of the same width, ngspice (RC extraction) against Icarus at tt and ss,
  OpenSTA, LEF/Liberty regeneration equality, CLK->Q arc re-simulation,
  LEF pins on their label shapes.
- `rastel__dff_2`, `rastel__sync2_1` and `rastel__dffr_1` through the same checks.
- Planted faults (issue 5) for every row of the issue, on every committed
  cell the row applies to, with a self-test per cell.
- `make compare` and docs/compare.md for dff_1 and dff_2 beside dfxtp_1.

## Open

- Release 1 targets are missed for rastel__dff_1 (docs/compare.md): energy
  per cycle with D held 1.16x hd (target 0.6x), clk-to-Q 1.25x (1.2x), area
  1.19x (1.15x); CLK capacitance 0.84x is met. 88 % of the held-D energy is
  the local clock pair ck/ckb (10.5 fF against hd's 9.1 fF): four met1
  tracks across the cell plus 10 clocked gates. Reaching 0.6x needs another
  clocking scheme (single-phase clocking with no local clock inverters, or
  conditional clocking), not sizing. Next step: a single-phase static flop
  (e.g. a topologically compressed or adaptive-coupling flop) drawn on the
  same row geometry, measured with `make compare`.
- Cells not yet drawn: dffr_2, dffs_1/_2 (async set: char.tcl and
  liberty.tcl have the reset (clear) arcs, the set (preset) ones are to add
  arcs), rsync_1, and the compare benches for reset/set and for sync2
  (two dfxtp_1 in series).
- Issue 4 (the OpenROAD block) not started.
- CI time: characterisation dominates. On this machine, single-threaded, one
  cell and corner takes 3-5 min for dff_1/dff_2 and about 10 min for sync2
  (latency 2 doubles every run); see build/timing.txt of a run. With more
  cells it will pass 60 min on 2 cores: coarser setup/hold bisection
  brackets (start from the neighbouring grid point), or a 2 x 2 setup/hold
  grid, are the first levers.
- Leakage from the combined models is nearly flat from tt/25 C to ss/100 C
  (README); not a sign-off figure.
