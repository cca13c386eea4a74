# Status and open work

What is on main, what is not, and what the next session should take first.
Figures are from runs on this machine; each says where it comes from.

## Done

- The spine (issue 2): every view and every check of `make check` (`.ci/run`)
  for each cell: layout script, hand CDL, Verilog model, Magic LEF, Liberty at
  tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 from our ngspice runs, datasheet;
  Magic drc(full) and the kit KLayout deck on a tapped cell and a two-row
  abutment array, netgen LVS, device rules, XOR against every hd cell of the
  same width, ngspice (RC extraction) against Icarus at tt and ss, OpenSTA,
  LEF/Liberty regeneration equality, CLK->Q arc re-simulation, LEF pins on
  their label shapes.
- Release 1 cells (issue 3): rastel__dff_1, _2, rastel__dffr_1, _2,
  rastel__dffs_1, _2, rastel__sync2_1, rastel__rsync_1. Shared drawing
  procedures in tech/rastel.tcl (clock buffer, master/slave strip, router pin
  access of CLK and D); one family testbench per flop kind
  (tests/cases/tb_rastel__dff.v, tb_rastel__dffr.v, tb_rastel__dffs.v);
  shared timing-check include cells/rastel_flop.vh.
- `make compare` / docs/compare.md: every flop and sync2_1 beside its hd
  counterpart (both sides Magic-extracted with RC, same benches).
- The block (issue 4): flow/block/, `make block`, checks in `make check`
  (pin access, flow, cells, route DRC, timing tt/ss, Magic and KLayout DRC,
  netgen LVS, swapped-net LVS fault, gate-level simulation); see
  flow/block/report.md.
- Planted faults (issue 5) on every cell a row applies to, with a self-test.

## CI failure of the previous landing, and its fix

The previous CI run failed `lib_equal` at tt and ss (and the four fault
self-tests that include lib_equal): the CI machine's ngspice gave
rastel__dffr_1 leakage and CLK internal power that differed in the 5th-6th
digit from the committed Liberty, although this machine reproduces the
committed file exactly (same leakage 0.0694287 nW on a clean clone here).
Floating point of the simulator differs between CPUs. `lib_equal` is now
`flow/lib_equal.tcl`: identical text, every number within 0.5 % (or one 4 ps
bisection step for setup/hold, recovery/removal and minimum pulse widths).
Measured sensitivity: a 3 % change of the leakage run's time step moves that
leakage by 0.07 %. A halved delay table still fails it (planted fault
lib_delay), and so does any renamed pin or changed table shape.

## Characterisation time (CI budget)

Same machine, same cell (rastel__dff_1, RC extraction, ss_100C_1v60), the
old and new char/char.tcl started together (so under the same load):
714.7 s before, 456.3 s after the search-window change; then 324.2 s with
setup runs ending after the edge under test (identical setup results). The
changes: per-point setup/hold search window from the slews (was -1.5..2.5 ns
for every point), the first capture edge always fast, setup runs end after
the edge under test, KLU sparse solver (bit-identical bisection results on
the points tried). Setup/hold values moved by at most one 4 ps bisection
step against the old windows.

## Last full check (this session, before landing)

`make -j8 check` on this tree (8 cells, block included), on the shared
8-core machine with characterisation already built: **203 passed, 0
failed**, 20 min 11 s wall, 50.6 min user CPU for everything except
characterisation. Repeated after the recovery/removal change below (same
tree otherwise, 15 reset/set/rsync sessions re-run): 203 passed, 0 failed,
15 min 11 s wall, 42.9 min user CPU. The 24 characterisation sessions (8 cells x 3 corners,
run before under `make -j4` with other work on the machine, load about 8)
took 148.6 session-minutes in all: 174-459 s for a flop corner, 507-682 s
for sync2_1 and rsync_1 (latency 2: longer runs).

CI budget, estimated, not measured on 2 cores: the previous landing's CI
run took 1174 s for work that took 68 CPU-minutes here under the same kind
of load, a ratio of 3.5. This tree is about 200 CPU-minutes here, so about
57 minutes on that CI machine: inside the 60 minutes but with little room.
After that check the recovery/removal searches got the same per-slew window
(dffr, dffs, rsync re-run: recovery/removal within one 4 ps step; rsync_1
sessions 361-468 s against 507-682 s before, not a paired measurement: the
machine load differed). Before adding cells, cut characterisation again (the next levers: the
latency-2 CLK->Q runs hold each phase for 2 ns + 40 ns/pF of load, which is
most of a sync2/rsync session; ngspice model loading is about 9 s per session,
about 90 sessions per check).

## Open

- Release 1 targets are missed for the flops (docs/compare.md): energy per
  cycle with D held about 1.16x hd (target 0.6x), clk-to-Q about 1.25x
  (1.2x), area 1.19x (1.15x); CLK capacitance about 0.85x is met. Most of
  the held-D energy is the local clock pair ck/ckb; meeting 0.6x needs
  another clocking scheme (single-phase, no local clock inverters), not
  sizing.
- Duplicated code found by `duplicates` and not yet mended:
  - char/char.tcl: the -set blocks (setrecrem_body, mpws_body, SET_B pin
    capacitance and SET_B->Q runs, their post-processing) mirror the -reset
    blocks; one set of procedures with a polarity argument should serve both
    (check: the generated decks must stay byte-identical; generate them with
    a stub `ngspice` on PATH, as done for the rsync merge).
  - char/char_rsync.tcl repeats parts of char.tcl's reset runs for the
    two-stage cell.
  - char/liberty.tcl: the preset and clear pin/arc writers are near copies.
  - cells/rastel__dffr_2.tcl repeats rastel__dffr_1.tcl (dffs_2 is already
    drawn by dffs_1's script with parameters; do the same for dffr_2,
    keeping the GDS identical: XOR).
  - Verilog models of _1 and _2 cells share their body; a per-family
    include as for the timing checks.
- arccheck re-simulates CLK->Q only (not RESET_B->Q / SET_B->Q).
- rastel__rsync_1's Liberty models one flop (clear, next_state 1); the
  two-edge release is in the Verilog model only (cells/rastel__rsync_1/notes.md).
- Leakage from the combined models is nearly flat from tt/25 C to ss/100 C
  (README); not a sign-off figure.
- Release 2 (hardened flops, tau/T0 fits) and Release 3 (sweeps, MTBF
  tables): not started.
