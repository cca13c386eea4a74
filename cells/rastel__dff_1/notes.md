# rastel__dff_1: notes

Static positive-edge D flip-flop, pins `CLK D VGND VNB VPB VPWR Q`, 18 sites
(8.28 um x 2.72 um) of the hd template. 20 transistors.

## Topology and why

The aim is low clock load and low clock energy with the data held. With D
held, the only nodes that move on a clock edge are the clock nodes
themselves, so the clock energy is set by how much gate capacitance hangs on
the clock and how many clock nodes there are.

- **CLK pin sees one minimum inverter** (nfet 0.42/0.15, pfet_hvt 0.42/0.15):
  the pin capacitance is two minimum gates, as in hd's dfxtp_1, but with
  minimum widths.
- **Local clock pair ckb/ck** drives only 8 gates: two transmission gates
  (TG1 master input, TG2 master-to-slave), the clocked slave feedback (2
  gates) and the second clock inverter. A conventional master-slave with
  clocked feedback in both latches has 10.
- **Master keeper is ratioed, not clocked** ("jam" latch): mb drives m back
  through a weak inverter (L = 1 um), which D overwrites through TG1. This
  removes two clocked gates from ck/ckb. It works because D is driven by a
  real gate through a low-resistance TG; the keeper is 6.7x weaker than a
  minimum device.
- **Slave keeper is clocked** (tristate, enabled while CLK is low). A ratioed
  slave keeper would have to be overwritten by the master inverter through
  TG2, two weak devices in series: in ngspice on the hand CDL at tt, a
  keeper of L = 1 um held the slave at 0.58 V and the flop failed to write a
  1, and even L = 2 um left little margin. So the slave pays two clocked
  gates for robustness.
- **No input inverter**: D meets TG1's diffusion directly (D pin has diffusion
  antenna area only). This saves two devices and a node that would switch
  with the data.
- **Output inverter** (nfet 0.65, pfet_hvt 0.84) taken from the slave storage
  node s, so the load on Q never disturbs the stored state; the slave forward
  inverter shares the same wide diffusion.
- All pull-ups are pfet_01v8_hvt, all pull-downs nfet_01v8 at W >= 0.42 um
  (Magic names sc devices narrower than 0.42 um `special_nfet_01v8`). No lvt
  or plain pfet: there is no regenerative latch pair to speed up in this
  cell (hardened flops come in Release 2).

## Layout

- Three diffusion strips: clock buffer | master + TG2 + slave keeper | slave
  and output inverters (the last strip is wider, so no diffusion step sits
  next to a gate).
- Signal diffusion columns join n and p by a vertical li1 strip; every gate
  reaches its net by a poly contact and a li1 riser; the clock pair (ck, ckb)
  runs on four horizontal met1 tracks across the middle band (ckb and ck each
  need one track near the nfets and one near the pfets, because the three
  split gates TG1, TG2 and the slave tristate take ckb on one side and ck on
  the other).
- Pins CLK, D and Q are li1 at li1 track centres (x = 0.23 + 0.46 k,
  y = 0.17 + 0.34 j, read from the kit tech LEF); the layout script refuses a
  pin off the grid.
- nsdm, psdm and hvtp are written as full-width bands (MASKHINTS) at the hd
  heights, so abutment to hd cells and to itself (also flipped) is clean in
  both Magic drc(full) and the kit KLayout deck.

Figures (clock-pin capacitance, clk-to-Q, energy) are in the datasheet
docs/rastel__dff_1.md, measured by char/char.tcl on the extracted netlist.
