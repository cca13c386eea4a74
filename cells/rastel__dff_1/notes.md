# rastel__dff_1: notes

Function: Q takes the value of D at each rising edge of CLK.

Static positive-edge D flip-flop, pins `CLK D VGND VNB VPB VPWR Q`, 19 sites
(8.74 um x 2.72 um) of the hd template, 24 transistors.

## Topology and why

The aim is low clock load and low clock energy with the data held. With D
held, the only nodes that move on a clock edge are the clock nodes
themselves, so the clock energy is set by the capacitance of the clock
nodes: gates hung on them and their wiring.

- **CLK pin sees one minimum inverter** (nfet 0.42/0.15, pfet_hvt 0.42/0.15).
- **One local clock pair** ckb/ck drives the two transmission gates (TG1 at
  the master input, TG2 between master and slave) and the two clocked
  keepers: 8 gates plus the second clock inverter, all minimum size.
- **Master-slave with transmission gates and clocked (tristate) keepers.**
  A ratioed ("jam") keeper was tried first to take clocked gates off ck/ckb,
  and dropped on ngspice evidence (hand CDL, tt, 1.6 V, 100 C):
  - slave: a keeper of L = 1 um held the slave node at 0.58 V against the
    master inverter writing through TG2, so the flop never wrote a 1;
  - master: with a minimum input inverter driving through TG1, the keeper
    (L = 1 um) held m at 0.58 V too. A ratioed latch needs either a strong
    writer or a long keeper; both cost more than two minimum clocked gates.
- **Input inverter** (minimum): the D pin sees two minimum gates (1.7 fF,
  measured) instead of the master node and its keeper through TG1 (11 fF
  without it, measured on the first version).
- **Output inverter** (nfet 0.65, pfet_hvt 0.84) on sb, the slave's inverted
  node, so the slave storage node s carries only minimum gates.
- All pull-ups pfet_01v8_hvt, all pull-downs nfet_01v8 at W >= 0.42 um
  (Magic names standard-cell nfets narrower than 0.42 um `special_nfet_01v8`).
  No lvt or plain pfet: there is no regenerative pair to speed up here
  (hardened flops come in Release 2).

Measured beside hd's dfxtp_1 (docs/compare.md, same benches, both extracted
with RC): CLK pin capacitance 0.84x; energy per cycle with D held 1.16x
(missed: 88 % of it is ck/ckb, 10.5 fF against hd's 9.1 fF, most of it the
four met1 clock tracks across the cell); clk-to-Q 1.25x; area 1.19x.

## Layout

- Three diffusion strips: clock buffer | input inverter, master, TG2 and
  slave keeper | slave inverter and output inverter (the output devices are
  wider; the diffusion step sits poly.4 from G7 and poly.7 from G9).
- Signal diffusion columns join n and p by a vertical li1 strip; every gate
  reaches its net by a poly contact and a li1 riser; the clock pair (ck, ckb)
  runs on four horizontal met1 tracks across the middle band (ckb reaches
  G2 on li1) (ckb and ck each
  need one track near the nfets and one near the pfets, because the four
  split gates TG1, TG2 and the two keepers take ckb on one side and ck on
  the other).
- Pins CLK, D and Q are li1 at li1 track centres (x = 0.23 + 0.46 k,
  y = 0.17 + 0.34 j, read from the kit tech LEF); the layout script refuses a
  pin off the grid.
- Router access (OpenROAD detailed router, `pin_access` block check): the
  five internal met1 tracks T0..T4 leave room for the router's mcon + met1
  pad only where a track is free. CLK: T1 is free above it; G1's pad has its
  lower edge at T1 - c/2 so that the router's mcon (aligned to that edge) is
  centred on T1, and the router leaves westwards on met1. D: ckb runs from c0
  to G2 on li1 (G2 contact at the highest row), so met1 T2 is free from c0 to
  c4; D's riser reaches down to T2 - c/2, the router's mcon sits on T2 and its
  wire runs west on T2 to where T1 and T3 are free (left of c2) for a via1.
  Measured: every signal pin of every cell has an access point, unflipped and
  flipped, and the demonstration block routes with 0 violations
  (flow/block/report.md).
- nsdm, psdm and hvtp are written as full-width bands (MASKHINTS) at the hd
  heights, so abutment to hd cells and to itself (also flipped) is clean in
  both Magic drc(full) and the kit KLayout deck.

Figures (clock-pin capacitance, clk-to-Q, energy) are in the datasheet
docs/rastel__dff_1.md, measured by char/char.tcl on the extracted netlist.
