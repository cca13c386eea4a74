# Block report (issue 4): status on 2026-12-16

Machine: `chip` kind, 8 cores (the flow runs with NUM_CORES=2, other sessions
were loading the machine). Figures are read by `flow/block/report.sh` from the
run's own files (stage logs, route log, check logs); wall times from
`flow/run_check.sh`.

## What `make block` / `make check` says today on this branch

`FAIL inputs block: rastel__rsync_1 is not in cells/` - the block releases each
domain's reset through rastel__rsync_1, which is still being drawn; every later
block check then reports "not run". `pin_access` runs anyway: PASS (18 pins,
hd controls included, 17 s).

## Run with the Rastel cells and an hd stand-in for rastel__rsync_1

Local run, not committed: the generated wrappers (dff_1, dff_2, dffr_1,
sync2_1, from gen_cells.tcl) plus a two-flop `sky130_fd_sc_hd__dfrtp_1`
stand-in as `rx_rsync_1`, then every block check through make
(`make -o build/results/block/inputs.result <block results>`).

| check | result |
|---|---|
| pin_access | PASS, 17.2 s |
| flow | PASS, 84.5 s wall (stage logs: CTS 8.9, global route 10.9, detailed route 14.6, merge 3.8, report 3.9, each other stage 0.5-1.5 s) |
| cells | FAIL, as it must with a stand-in (the hd cells in rx_rsync_1 are not Rastel cells). With the stand-in replaced by an empty module the counts match: dff_1 4/4, dff_2 1/1, dffr_1 4/4, sync2_1 4/4 (routed/RTL) |
| route | PASS: 0 violations, wire length 1268 um, 496 vias |
| timing_tt (hd tt + lib/rastel__tt_025C_1v80) | PASS: wclk (10 ns) setup +6.592 ns, hold +0.154; rclk (7 ns) setup +3.514, hold +0.155 |
| timing_ss (hd ss_100C_1v60 + lib/rastel__ss_100C_1v60) | PASS: wclk setup +5.615, hold +0.522; rclk setup +1.897, hold +0.526 |
| drc_magic (drc(full), 6_final.gds) | PASS: 0, 2.6 s |
| drc_klayout (sky130A_mr.drc, feol/beol/offgrid) | PASS: 0 items in 236 categories, 10.2 s |
| lvs (Magic extraction 25.0 s, netgen 0.6 s) | PASS: "Circuits match uniquely", 86 / 86 instances |
| lvs_fault (two Rastel D nets swapped) | PASS: the damaged netlist gives "Netlists do not match" |
| gatesim (Icarus, 6_final.v) | PASS: 400 writes, 400 values seen in order over 936 read clocks, at most 1 Gray bit per read clock |

Die 60.2 x 60.2 um (CORE_UTILIZATION 30 %), cells 1314 um2 (42 %).
Routed instances: rastel__dff_1 4, rastel__dff_2 1, rastel__dffr_1 4,
rastel__sync2_1 4; hd: dfrtp_1 12 (8 pointer flops from synthesis, 4 in the
stand-in), ha_1 6, xor2_1 10, xnor2_1 3, clock tree 28 buffers/delays, 10 others.
Whole block stage: about 2 min 20 s of wall time here (make of all block
results); not measured on a 2-core CI machine.

## Fixes this needed (all in this branch)

1. Router pin access (first run: `[ERROR DRT-0073] No access point for
   .../CLK` and `/D` for all four cells). The cells run five internal met1 tracks
   T0..T4 (y 0.495 .. 1.975 um, 0.37 um pitch) across the middle band; a li1
   pin is reached by mcon + met1 pad and then via1, which needs two adjacent
   tracks free above the pin. `D` lay under T0, T1, T3, T4 (closed in on li1
   too); `CLK` had only T1 free, and the router's candidate pad positions
   missed the 0.23 um band by 0.015 um. Changed in dff_1, dff_2, dffr_1,
   sync2_1: ckb from c0 to G2 now runs on li1, and D is a met1 pin on T2 from
   c0 to G0's contact (T1 and T3 are free there, so a via1 lands on it); G1's
   pad lower edge is at T1 - c/2. Per cell: layout, drc_magic,
   drc_klayout_tapped/array, lvs, devcheck, lefpins, xor_kit, vlog,
   simcheck_tt/ss, arccheck (committed Liberty) and lef_equal pass; the
   committed Liberty needs regenerating (pin geometry changed, arcs within
   arccheck's 10 %). The `pin_access` check keeps this in CI for every cell.
2. met3 minimum area (m3.6) at three IO pins in the kit deck: the flow writes
   DEF pins only as pin shapes (70/16), so the deck saw just the short wire
   stub. IO pins are now 1 um long (`io_pins.tcl`) and the stream-out writes
   DEF pins as drawn metal with pin-name texts on the pin datatype
   (`build/block/sky130hd_block.lyt`, made by prep.sh from the platform's).

## Left

- rastel__rsync_1 (other helper): the block needs it; its pins must be CLK,
  RESET_B, Q (and D if it has one) for the generated wrapper, and it must pass
  `pin_access` (a copy of the old clock front end would fail it on CLK/D).
- Liberty of the four cells to be regenerated after the pin change.
- CI time of the block stage on 2 cores not measured.
