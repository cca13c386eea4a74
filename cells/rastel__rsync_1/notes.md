# rastel__rsync_1: notes

Function: RESET_B low forces Q low at once (asynchronous assert, no clock needed); after RESET_B rises, Q rises at the second rising CLK edge (synchronous release).

Reset synchroniser, pins `CLK RESET_B VGND VNB VPB VPWR Q` (hd order: inputs, VGND VNB VPB VPWR, outputs; there is
no D pin: stage 1's D is tied high inside). 39 sites (17.94 um x 2.72 um) of the hd template,
45 transistors. Two rastel__dffr_1 would be 2 x 24 = 48 sites and 56 transistors.

## Topology and why

Two reset flops of the rastel__dffr_1 kind (transmission-gate master-slave, clocked keepers;
reset by a clocked NAND2(mb, RESET_B) master keeper and a NAND2(s, RESET_B) slave forward gate,
see cells/rastel__dffr_1/notes.md) on one local clock buffer (CLK -> ckb -> ck), as
rastel__sync2_1 is two rastel__dff_1:

- **Shared clock buffer**: the CLK pin sees one minimum inverter (1.63 fF extracted, as dffr_1's
  1.62 fF); ck and ckb each drive 7-8 split-gate halves of both stages.
- **Stage 1 has no input inverter.** D = 1, so dffr_1's Dn would be 0: TG1 is a single nfet (gate
  ckb) from VGND to m1. Its pfet half is left out: it would pass VGND (a pfet whose source is
  VGND is no pull-up, and the nfet passes a full 0).
- **No inverters between the stages** (as sync2_1): stage 1's slave forward gate output
  q1 = NAND(s1, RESET_B) = NOT state1 has the polarity stage 2's TG1 needs. Stage 1 has no
  output inverter, stage 2 no input inverter. q1 is a named (labelled, non-port) net.
- **Reset** clears both stages: RESET_B low drives q1 = 1 and sb2 = 1 (Q = 0) at once in either
  clock phase; with CLK high the master keepers (only drivers of m1/m2 then) write m = 1; with
  CLK low the masters are transparent (stage 1 loads 0 from VGND, stage 2 loads q1 = 1, i.e. the
  cleared value), and the slave keepers write s = 0. No node is driven by two gates at once (as
  dffr_1).
- **Release**: stage 1 keeps its cleared state until the first edge loads m1 = 0 -> s1 = 1 ->
  q1 = 0 ("1" stored); stage 2 loads the cleared q1 = 1 at that edge (Q stays 0) and q1 = 0 at the
  second edge (Q = 1).
- Stage 1's slave NAND has its n stack in the order VGND - s1 - RESET_B - q1 (layout order,
  see below); stage 2 keeps dffr_1's order.
- All devices minimum (nfet 0.42/0.15, pfet_01v8_hvt 0.42/0.15) except the output inverter
  (0.65 / 0.84); pull-ups pfet_01v8_hvt, pull-downs nfet_01v8 (devcheck passes).
- Not done: a stage 1 sized for a short metastability time constant (as sync2_1); the RESET_B
  input itself is what the cell synchronises, so its recovery/removal window (below) is the
  metastable window.

## Layout

- Strips: A clock buffer | S1a stage 1 TG1 (n only, from a VGND contact column) and master
  keeper | S1b stage 1 master inverter, TG2, slave keeper, slave NAND | S2a stage 2 TG1 (input
  column q1) and master keeper | S2b as dffr_1's B2 | C output inverter.
- Clock pair on met1 T0/T1/T3/T4 across both stages (as dffr_1, longer). Stage 1's G8 p-half
  pad runs from T3 up to its poly contact and would touch T4 (ckb), which here continues to
  stage 2: T4 bridges over it (met1 at m1.2 above the pad and below the VPWR rail).
- RESET_B on met1 T2 from stage 1's master keeper gate over stage 1's slave NAND gate and stage
  2's keeper gate to c8b, down to T0 and to stage 2's NAND gate (as dffr_1). Stage 1's slave
  NAND is drawn [rail] G7 s1 [series/q1] G13 RESET_B [q1/VPWR], so the s1 li1 lane ends before
  G13 and G13 takes RESET_B through a poly contact and mcon at T2 height (in dffr_1 it came from
  T0, which here carries ckb on to stage 2).
- q1 runs on the y_sb li1 lane from stage 1's keeper gate through its NAND outputs to stage 2's
  TG1 column c3b (label `q1`).
- Pins CLK, RESET_B, Q on li1 track centres (RESET_B a stub from stage 2's NAND gate riser, as
  dffr_1). Procedures pcont_h, splitgate_h, railn, railp are cell-local copies of dffr_1's;
  `ngate` (n-only gate) is new and cell-local.
- Router access (branch rsync-pins): the clock buffer is now the shared block of tech/rastel.tcl
  (`clockbuf` / `draw_clockbuf`, as every other Rastel flop): CLK pad lower edge at T1 - c/2, pin
  square on the li1 track above it, ckb c0 -> G2 on li1 (met1 T2 free over the buffer). With the
  old cell-local buffer (CLK pad at pcn, ckb c0 -> G2 on met1 T2) the OpenROAD router found no
  access point for CLK (flow/block/pin_access.sh: "0 of 2 orientations"); RESET_B and Q were
  already reachable. After the change: `flow/block/pin_access.sh /tmp/pa "<all 8 cells>"` ->
  PASS, 33 pins (hd controls included) reachable in R0 and MX. The table below is from the old
  clock buffer layout. Re-run with this layout (`make build/char/rastel__rsync_1/{tt_025C_1v80,
  ss_100C_1v60}.dat`, extracted, mid table point slew 0.2 ns / load 6 fF, as printed by char.tcl):
  tt CLK->Q rise 0.5536 / transition 0.1191 ns, RESET_B->Q fall 0.2826 / 0.0685 ns, CLK / RESET_B
  cap 1.65 / 8.90 fF, mpw CLK high / low 0.1994 / 0.4377 ns, RESET_B low 0.2568 ns; ss CLK->Q
  0.9046 / 0.1672 ns, RESET_B->Q 0.4057 / 0.1009 ns, caps 1.60 / 8.84 fF, mpw 0.3688 / 0.7736 ns,
  RESET_B low 0.4607 ns; recovery / removal first grid point tt -0.2344 / 0.2383 ns, ss
  -0.4141 / 0.4180 ns (unchanged). arccheck at tt against a Liberty built from that .dat: PASS,
  all four arcs within 2 % (cell_rise -0.1 %, rise_transition -0.3 %, cell_fall -0.2 %,
  fall_transition -1.9 %).

## Checks (make CELLS="rastel__rsync_1 rastel__dffr_1 rastel__sync2_1" -j2 check)

layout, drc_magic, drc_klayout_tapped/array, lvs (against the hand CDL), devcheck, xor_kit,
lefpins, simcheck_tt/ss, vlog, arccheck, lef_equal; planted faults (swap of CLK/RESET_B labels,
inner cut, the q1 inter-stage cut, contact, spacing, LEF pin, Liberty delay).

- simcheck (flow/simcheck.tcl, 40 cycles, samples from 2 on, `async_mid 1`): RESET_B asserts
  and releases in the low phase and, in about one cycle of six, in the high phase too; every
  release is followed by Q = 0 after the first and Q = 1 after the second edge, on the
  RC-extracted netlist at tt and ss against the Verilog model.
- Testbench tests/cases/tb_rastel__rsync_1.v: asserts with the clock stopped low and high,
  release in the low and the high phase taking exactly two edges, 300 random cycles against an
  edge counter, recovery and removal violations (stage 1 X, visible at Q one edge later),
  short RESET_B and CLK pulses (X), RESET_B = X, power pins. A model mutated to one-edge
  latency fails it with 58 errors; with the recovery/removal notifier disconnected, 4 errors.

## Characterisation (char/char.tcl -rsync RESET_B, runs in char/char_rsync.tcl)

char.tcl assumes a D pin; `-rsync PIN` sends it to char/char_rsync.tcl, which documents the
definitions at its top. In short: CLK->Q rise measured at the second edge after a release (and
checked that Q was still low before that edge), the RESET_B->Q clear arc, recovery/removal by
bisection with E1 counted or not counted as the criterion (Q observed at E2), CLK min pulse
widths with both stages clocked through pulses of the width under test, RESET_B min low pulse
such that both stages are cleared (one edge afterwards must not raise Q), pin capacitances,
internal energies and leakage in three states.

Measured by `make` (char/char.tcl -rsync RESET_B on the RC-extracted netlist, combined models;
build/char/rastel__rsync_1/<corner>.dat). Mid point: CLK / RESET_B slew 0.2 ns, load 6 fF;
recovery/removal as grid {CLK slew 0.01, 0.6} x {RESET_B slew 0.01, 0.6} (rows CLK slew);
CLK mpw at CLK slew 0.01 ns, RESET_B mpw at RESET_B slew 0.01 ns. Energies at CLK slew 0.2 ns.
rastel__dffr_1 (extracted tt, its notes) for comparison.

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | dffr_1 tt |
|---|---|---|---|---|
| CLK->Q rise at the 2nd edge after release / transition (ns) | 0.553 / 0.119 | 0.904 / 0.167 | 0.394 / 0.098 | 0.495 (CLK->Q rise) |
| RESET_B->Q fall / transition (ns) | 0.283 / 0.068 | 0.406 / 0.101 | 0.220 / 0.052 | 0.286 / 0.069 |
| CLK / RESET_B pin cap (fF) | 1.63 / 8.90 | 1.58 / 8.84 | 1.66 / 9.05 | 1.62 / 4.29 |
| recovery (ns), rows CLK slew 0.01 / 0.6 | -0.234 -0.430 / -0.422 -0.617 | -0.414 -0.645 / -0.672 -0.898 | -0.156 -0.324 / -0.281 -0.445 | -0.168 (first point) |
| removal (ns), same grid | 0.238 0.434 / 0.426 0.621 | 0.418 0.648 / 0.676 0.902 | 0.160 0.328 / 0.285 0.449 | 0.227 (first point) |
| CLK min pulse high / low (ns) | 0.199 / 0.435 | 0.369 / 0.774 | 0.130 / 0.297 | 0.174 / 0.320 |
| RESET_B min pulse low (ns) (CLK low / high, the larger reported) | 0.257 (0.222 / 0.257) | 0.461 (0.354 / 0.461) | 0.182 (0.156 / 0.182) | 0.274 |
| CLK energy, every stage held, rise / fall (fJ) | 35.8 / 44.1 | 28.5 / 34.8 | 41.8 / 51.8 | |
| energy: Q rise at E2 / stage-1 load at E1 / reset assert (fJ) | 53.8 / 50.6 / 54.5 | 43.0 / 40.2 / 43.2 | 62.4 / 59.2 / 63.5 | |
| RESET_B release energy (fJ) | -6.4 | -4.8 | -7.9 | |
| leakage Q=1 / Q=0 released / in reset (nW) | 0.104 / 0.101 / 0.092 | 0.109 / 0.095 / 0.089 | 0.156 / 0.148 / 0.140 | 0.069 / 0.063 |

- Recovery is negative and removal positive, 4 ps apart at every corner and grid point (the
  bisection resolution; the true window is narrower): a release up to 0.23 ns after the edge (tt, fast slews) still lets that
  edge count, a release 0.24 ns or more after it does not. A release inside that window is the
  metastable case of this cell; its resolution time is not characterised.
- CLK->Q is 0.06 ns slower than dffr_1's: ck/ckb drive both stages and 15 um of met1 (as
  sync2_1). RESET_B->Q equals dffr_1's (same slave NAND and output inverter).
- RESET_B pin cap is twice dffr_1's: 8 gates (4 per stage) and the met1 track T2 across the cell.
- The CLK low min pulse (0.435 ns at tt) is the masters' loading time through the minimum TGs
  with ck/ckb at twice dffr_1's load.
- char.tcl -rsync run time (extracted, one ngspice session, two sessions in parallel on a shared
  machine): tt 403 s, ss 439 s, ff 339 s.
- A first version of the CLK-low min-pulse stimulus released RESET_B 0.39 ns after a CLK rise;
  at ss_100C_1v60 (removal 0.42 ns) that rise counted and Q rose one edge early, so the run
  failed ("upper bound does not pass"); the release is now 0.9 ns after the rise.

## Liberty: what is and is not modelled

The cell is written (char/liberty.tcl, `kind rsync`) as one flop:
`ff (IQ, IQN) { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "1"; }`, Q = IQ.

Modelled (what STA needs): the CLK->Q arc (rising_edge, cell_rise / rise_transition only: Q
never falls at a clock edge; the values are those of the edge at which Q actually rises, the
second after a release); the clear arc RESET_B->Q (cell_fall / fall_transition);
recovery_rising / removal_rising of RESET_B against CLK; min_pulse_width_high/low of CLK and
min_pulse_width_low of RESET_B; pin capacitances; internal power (CLK pin: edges with every
stage held; Q: the rising edge and the clear; RESET_B: the release); leakage for RESET_B&Q,
RESET_B&!Q and !RESET_B.

Not modelled: the two-edge latency (a Liberty flop has one state; a gate-level simulation from
the Liberty function would raise Q one edge early: use the Verilog model for function); the
energy of the first edge after a release, when stage 1 loads the 1 with Q unchanged
(energy_clk_load in the .dat: 51 fJ at tt against 36 fJ for an edge with every stage held;
counted as an ordinary CLK edge in the Liberty, once per release); metastability (MTBF) of the
release; the stage-1 to stage-2 transfer inside the cell (timed by the cell's own clock, not a
user path). The RESET_B rise internal energy is negative (about -6 fJ at tt: charge pushed back
into VPWR through the gates RESET_B drives); it is written as measured.
