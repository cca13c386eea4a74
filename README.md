# Rastel

Synchronisers and metastability-hardened flip-flops for SKY130, in the
sky130_fd_sc_hd template (2.72 um rows, 0.46 um unithd site, li1 pins on the
hd track grid). Every view is built from source here: layout by our own Magic
Tcl scripts, Liberty by our own ngspice runs.

## Set-up and use (fresh machine)

The machine needs magic, netgen, ngspice, klayout, sta (OpenSTA), iverilog,
tclsh, make, openroad and yosys on PATH, the sky130A kit in `$PDK_ROOT`
(default `/opt/pdk`) and OpenROAD-flow-scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`, for the demonstration block); the `chip` machine kind has
all of them. Nothing else is
installed: the project uses no Python package beyond KLayout's own Python.

```sh
make -j$(nproc)          # build the library: build/, then lef/ lib/ docs/
make -j$(nproc) check    # rebuild from source and run every check
```

`make check` prints one line per check and cell (`PASS drc_magic
rastel__dff_1`, `FAIL lvs ...: reason`), writes the wall time of every build
stage and check to `build/timing.txt`, and ends with `N passed, N failed`.
`.ci/run` runs exactly that. `make CELLS=rastel__dff_1 ...` restricts a run to
some cells. An unknown cell, a missing tool, a missing kit or a failing cell
script stops `make` with one message; views in `lef/` and `lib/` are only
replaced by a complete file (copy, then rename).

## Layout of the repository

| folder | holds |
|---|---|
| `tech/rastel.tcl` | design rules (kit rule names), hd template bands, pin grid read from the kit tech LEF, drawing procedures |
| `cells/<cell>/` | `<cell>.tcl` layout script, `<cell>.cdl` hand schematic, `<cell>.v` model, `notes.md` |
| `flow/block/`, `flow/block.mk` | the demonstration block (issue 4): RTL, ORFS configuration, its checks |
| `flow/` | layout driver, DRC (Magic `drc(full)`, kit KLayout deck), LVS (netgen), device-rule check, XOR against hd cells, ngspice-vs-Icarus check, OpenSTA check, check runner |
| `char/` | ngspice deck generator and runner (`char.tcl`), Liberty writer, arc re-simulation, datasheet writer |
| `lef/`, `lib/`, `docs/` | committed views: Magic LEF per cell, one Liberty per corner, datasheets |
| `tests/cases/` | test inputs we wrote (Verilog testbenches, STA netlist) |
| `tests/fixtures/` | files taken from elsewhere (none yet) |
| `build/` | everything generated (GDS, extraction, decks, waveforms, reports); never committed |

## Cells

| cell | function | status |
|---|---|---|
| `rastel__dff_1` | static positive-edge D flip-flop, 19 sites | all views, all checks |
| `rastel__dff_2` | as dff_1, output stage doubled, 19 sites | all views, all checks |
| `rastel__dffr_1` | D flip-flop with asynchronous active-low RESET_B, 24 sites | all views, all checks (the arc re-simulation covers CLK->Q only) |
| `rastel__dffr_2` | as dffr_1, output stage doubled, 25 sites | all views, all checks (the arc re-simulation covers CLK->Q only) |
| `rastel__dffs_1` | D flip-flop with asynchronous active-low SET_B, 24 sites | all views, all checks (the arc re-simulation covers CLK->Q only) |
| `rastel__dffs_2` | as dffs_1, output stage doubled, 25 sites | all views, all checks (the arc re-simulation covers CLK->Q only) |
| `rastel__sync2_1` | two-stage synchroniser (two flops, one local clock buffer), 29 sites | all views, all checks; Liberty models it as one flop (timing is right, the 2-cycle function is in the Verilog model) |
| `rastel__rsync_1` | reset synchroniser (asynchronous assert, release at the second CLK edge; two reset flops, one local clock buffer, no D pin), 39 sites | all views, all checks; characterised by `char/char.tcl -rsync RESET_B`; Liberty models it as one flop with clear and next_state 1 (the 2-edge release is in the Verilog model) |

`make compare` measures our cells beside their hd counterparts (kit cells
extracted by Magic from the kit's own layout, same benches) and writes
`docs/compare.md`: area, CLK pin capacitance, clk-to-Q, setup/hold, energy per
cycle (D held 0/1, D toggling) split into switching, short-circuit and
leakage, and E x D, E^2 x D merits.

## The checks (`make check`)

Per cell: `layout` (rebuilt from its script), `drc_magic` (Magic `drc(full)`
on the cell between two hd tap cells and on a two-row abutment array with hd
cells on both sides, a flipped row sharing the rail and a mirrored copy),
`drc_klayout_tapped` / `drc_klayout_array` (kit deck `sky130A_mr.drc` with
feol, beol and offgrid on; a report that lacks the deck's rule categories
fails), `lvs` (netgen against the hand CDL: "match uniquely" and no property
errors), `devcheck` (device types and widths of the extracted netlist),
`xor_kit` (no hd cell of the same width equal on diff, poly, li1 and met1,
also mirrored), `simcheck_tt` / `simcheck_ss` (ngspice on the RC-extracted
netlist against Icarus on the Verilog model, same vectors), `vlog` (self-checking
Icarus testbench of the model), `arccheck` (one CLK->Q arc re-simulated
within 10 % of the committed Liberty), `lef_equal` (committed LEF equals the
regenerated one). Per corner: `sta_<corner>` (OpenSTA reads the Liberty with
no warning and times a netlist chaining every cell of the library),
`lib_equal_<corner>` (committed Liberty equals the regenerated one: the same
text, and every number within the reproducibility of its run, `flow/lib_equal.tcl`:
0.5 % relative, one 4 ps bisection step for setup/hold, recovery/removal and
minimum pulse widths; ngspice's last digits move between CPUs).
Also per cell: `lefpins` (every LEF pin rectangle lies on the same-named
labelled shape of the GDS).

Planted faults (`flow/faults.tcl`, part of `make check`): damaged copies of
each cell under `build/faults/` (a li1, met1 or poly spacing cut below its
rule; the only contact of a node removed; two input labels swapped; an inner
node cut; a LEF pin moved; a Liberty delay table halved; the synchroniser's
inter-stage node cut; D and CLK exchanged) must fail the same checks that
sign the real cells off; a copy that slips through is a failure. A null
damage per cell proves the harness reports such a slip (`selftest`).

Characterisation (`char/char.tcl`) runs one ngspice session per cell and
corner on the RC-extracted netlist: CLK->Q delay and transition over 5 CLK
slews x 5 loads, setup and hold over 3 x 3 slews, minimum pulse widths,
pin capacitances, internal energy and leakage per state. The method of each
figure is written at the top of `char/char.tcl` and in the datasheets.

## The demonstration block (`make block`)

A Gray-coded pointer crossing (async FIFO style) placed and routed by
OpenROAD-flow-scripts on sky130hd with every Rastel cell, then signed off:
router pin access of every cell pin, route DRC, timing at tt and ss, Magic and
KLayout DRC of the final GDS, netgen LVS (and a swapped-net LVS fault), and a
gate-level simulation. `make check` includes these checks (cell name `block`).
See `flow/block/README.md`; the latest status is in `flow/block/report.md`.

## Notes on tools

- Icarus Verilog 13 does not run `$setuphold`/`$width` (it warns "Timing
  checks are not supported"); the models keep the specify checks for other
  simulators and add equivalent behavioural checks that drive the same
  notifier, so violations show as X in Icarus.
- ngspice loads `libs.tech/combined/sky130.lib.spice` (several times faster to
  load than `libs.tech/ngspice`). The Makefile sets `OMP_NUM_THREADS=1`: the
  ngspice here is built with OpenMP, and under `make -j` threaded sessions
  only slowed each other down.
- Leakage follows the combined models as they are: at ss_100C_1v60 it comes
  out close to tt_025C_1v80 (a single off nfet leaks 2x more there), far
  below the kit hd Liberty's ss figures; treat our leakage as the models'
  subthreshold figure, not a sign-off number.
