# Block report (issue 4): status on 2026-12-16

Measured on the `chip` machine (8 cores; the flow runs with NUM_CORES=2), wall
times from `flow/run_check.sh` / the flow's stage logs. Commands: `make block`,
and the single checks named below.

## Sign-off run with the Rastel cells: does not route yet

`make block` on this branch (library: dff_1, dff_2, dffr_1, sync2_1):

- `FAIL inputs block`: rastel__rsync_1 is not in cells/ (it is being drawn).
- `FAIL pin_access block`: the detailed router finds no access point for
  `CLK` and `D` of all four cells, unflipped or flipped (Q and RESET_B: found;
  the hd controls dfxtp_1/dfrtp_1: every pin found). 15.5 s.
- The flow itself, run with the four cells and an hd stand-in for rsync_1 (local
  experiment, not committed), stops in global route with
  `[ERROR DRT-0073] No access point for ... /CLK (rastel__dff_1)` (and the same
  for the other three cells).

Cause (from the committed LEF, checked with `pin_access.tcl`): the cells run five
internal met1 tracks T0..T4 (y = 0.495, 0.865, 1.235, 1.605, 1.975 um, 0.23 um
wide, 0.14 apart) across the middle band. A pin on li1 is reached by an mcon and a
met1 pad (0.29 x 0.23 um) and then a via1 (met1 pad 0.32 x 0.26 um), which needs
0.54 um of met1-free height at the pin, i.e. two adjacent tracks left out there.
- `CLK` (li1 0.605..0.775 x 0.765..1.095): only T1 is free above it, a 0.23 um
  band centred on 0.865; the router tries the pad at 0.85 (track), 0.93 (pin
  centre) and 1.01, each 0.015 um or more too close to T0 or T2. Moving the pin
  pad up by 0.015 um (0.78..1.11, i.e. G1's contact at 0.945) gives access in both
  orientations (measured with pin_access.tcl on an edited copy of the LEF; the
  router then leaves westwards on met1).
- `D` (li1 1.985..2.32 x 1.445..1.91) lies under T0, T1, T3 and T4 (the ck/ckb
  lines from the clock buffer at the left to the master/slave gates); only T2 is
  open there, so no via1 fits anywhere on the pin, and li1 cannot leave either
  (the cr and c3 columns and the rail contacts close it in). This needs a layout
  change in the cells (e.g. leave two adjacent tracks open over the D input, or
  move the input inverter to a cell edge); it is not a flow setting.

## Harness run: same flow and checks, hd stand-ins in the rx_ wrappers

To prove every back-end step on a routed design, the wrappers were replaced by
hd cells (dfxtp_1 / dfxtp_2 / dfrtp_1, two flops for each synchroniser) in a
local run (not committed; `make -o build/results/block/inputs.result` on the
block results). Figures read by `report.sh` from that run:

| item | result |
|---|---|
| flow (make, all stages) | PASS, 68.0 s (CTS 6.8, global route 9.4, detailed route 10.7, merge 2.8, report 2.5; others below 1.1 s each) |
| die / cells | 59.5 x 59.5 um (CORE_UTILIZATION 30 %), 1282 um2 cells, 41 % |
| route | 0 violations, wire length 1232 um, 498 vias |
| timing_tt (hd tt) | wclk setup +6.604 ns, hold +0.152 ns; rclk setup +3.509, hold +0.136 |
| timing_ss (hd ss_100C_1v60) | wclk setup +5.501, hold +0.518; rclk setup +1.879, hold +0.480 |
| drc_magic | 0 errors, 2.2 s |
| drc_klayout | 0 items in 236 categories, 9.1 s |
| lvs | "Circuits match uniquely", 89 / 89 instances; Magic extraction 30.3 s, netgen 0.9 s |
| lvs with two D nets swapped | "Netlists do not match" |
| gatesim | 400 writes, 400 values seen in order over 936 read clocks, at most 1 Gray bit per read clock |
| cells / gatesim on this run | FAIL, as they must: no Rastel cell in the netlist |

Checks shown to fail on damage (same scripts): gate-level sim with two
synchroniser inputs swapped in 6_final.v: 216 errors ("value out of order");
Magic DRC on 6_final.gds plus a 0.1 um met1 square: 2 errors (met1.1, met1.6);
STA with rclk at 2 ns: FAIL, rclk setup -1.491 ns. The RTL with the real Rastel
models (sync2_1, dffr_1, dff_1, dff_2; hd stand-in for rsync_1) passes the same
testbench (400 / 400 in order).

Block stage wall time on this machine: about 2 min 10 s (flow 68 s, extraction
30 s, pin access 15 s, the rest under 10 s each); not measured on a 2-core CI
machine.
