# Block report (issue 4): status on 2026-12-16

Machine: `chip` kind, 8 cores, shared with other sessions (ngspice runs were
going on); the flow runs with NUM_CORES=2. Figures are read by
`flow/block/report.sh` from the run's own files (stage logs, route log, check
logs); wall times from `flow/run_check.sh`.

## What `make block` / `make check` says today on this branch

- `FAIL inputs block: rastel__rsync_1 is not in cells/` - each domain's reset
  comes through rastel__rsync_1, which another helper is drawing; the later
  block checks then report "not run". (After the merge of cells-rs the inputs
  check will also ask for dffr_2, dffs_1, dffs_2 in the committed Liberty.)
- `PASS pin_access block`: 30 signal pins (7 Rastel cells and the hd controls
  dfxtp_1, dfrtp_1), each with a router access point unflipped and flipped,
  25.4 s.

## Run with the Rastel cells and an hd stand-in for rastel__rsync_1

Local run, not committed: wrappers generated for dff_1, dff_2, dffr_1,
sync2_1 (the cells in the committed Liberty) plus a two-flop
`sky130_fd_sc_hd__dfrtp_1` stand-in as `rx_rsync_1`; all block checks through
make (`make -j2 -k -o build/results/block/inputs.result BLOCK_CELLS="..."
<block results>`), after the li1 pin-access change below.

| check | result |
|---|---|
| pin_access | PASS |
| flow | PASS, 132 s wall (stage logs: CTS 11.7, global route 13.0, detailed route 52.7, merge 3.7, report 2.6; the other 14 stages 0.7-2.2 s each) |
| cells | FAIL, as it must with a stand-in (its hd flops are not Rastel cells); with the stand-in replaced by an empty module: dff_1 4/4, dff_2 1/1, dffr_1 4/4, sync2_1 4/4 (routed/RTL) PASS |
| route | PASS: 0 violations (router iterations 27, 12, 13, 1, 1, 0), wire length 1304 um, 520 vias |
| timing_tt (hd tt + lib/rastel__tt_025C_1v80) | PASS: wclk (10 ns) setup +6.590 ns, hold +0.153; rclk (7 ns) setup +3.478, hold +0.154 |
| timing_ss (hd ss_100C_1v60 + lib/rastel__ss_100C_1v60) | PASS: wclk setup +5.583, hold +0.520; rclk setup +1.870, hold +0.524 |
| drc_magic (drc(full) on 6_final.gds) | PASS: 0, 3.1 s |
| drc_klayout (sky130A_mr.drc, feol/beol/offgrid) | PASS: 0 items in 236 categories, 7.1 s |
| lvs (Magic extraction 37.1 s, netgen 0.9 s) | PASS: "Circuits match uniquely", 87 / 87 instances |
| lvs_fault (D nets of two Rastel instances swapped) | PASS: "Netlists do not match" |
| gatesim (Icarus on 6_final.v) | PASS: 400 writes, 400 values seen in order over 936 read clocks, at most 1 Gray bit per read clock |

Die 60.2 x 60.2 um (CORE_UTILIZATION 30 %), cells 1318 um2 (42 %).
Whole block stage: 2 min 54 s wall for make -j2 of all block results on the
loaded machine; not measured on a 2-core CI machine.

Checks shown to fail on damage with the same scripts (earlier runs): gate-level
sim with two synchroniser inputs swapped in 6_final.v (216 errors, "value out
of order"); Magic DRC with a 0.1 um met1 square added (met1.1, met1.6); STA
with rclk at 2 ns (setup -1.491 ns).

## Fixes this needed

1. Router pin access (first flow run: `[ERROR DRT-0073] No access point for
   .../CLK` and `.../D` of every cell). The cells run five internal met1 tracks
   T0..T4 across the middle band; the router reaches a li1 pin with an mcon and
   a met1 pad, which fits only where a track is free. Changed in the shared
   blocks of tech/rastel.tcl (so every flop that uses them gets it): ckb runs
   from c0 to G2 on li1 (G2 contact at the highest row), leaving met1 T2 free
   from c0 to c4; `draw_dpin` drops D's riser to T2 - c/2, so the router's mcon
   sits on T2 and its wire runs west to where T1/T3 are free for a via1; G1's
   pad has its lower edge at T1 - c/2 (router mcon centred on the free T1) and
   the CLK pin square is on the li1 track above the pad. Pins stay li1 squares
   at track centres. All 7 cells: layout, drc_magic, drc_klayout_tapped/array,
   lvs, devcheck, lefpins, xor_kit, vlog, simcheck_tt/ss pass; arccheck
   (committed Liberty) passes for dff_1, dff_2, dffr_1, sync2_1. The Liberty
   must be regenerated (layout changed).
2. met3 minimum area (m3.6) at IO pins in the kit deck: the flow wrote DEF pins
   only as pin shapes (70/16), so the deck saw just the short wire stub. IO
   pins are 1 um long (`io_pins.tcl`) and the stream-out writes DEF pins as
   drawn metal with pin-name texts on the pin datatype (prep.sh derives
   `build/block/sky130hd_block.lyt` from the platform's), which Magic reads as
   ports.

## Left

- rastel__rsync_1: the block needs it (pins CLK, RESET_B, Q, and D if any, for
  the generated wrapper); it must pass `pin_access` - a cell drawn with the old
  clock buffer would fail on CLK.
- Liberty of all cells to be regenerated; dffr_2, dffs_1, dffs_2 need LEF and
  Liberty committed for the block's inputs check.
- CI time of the block stage on 2 cores not measured.
