# rastel__dffs_1: notes

Function: Q takes the value of D at each rising edge of CLK; SET_B low forces Q high at once (asynchronous, over the clock).

Static positive-edge D flip-flop with asynchronous active-low set, pins
`CLK D SET_B VGND VNB VPB VPWR Q` (the order of the kit's
sky130_fd_sc_hd__dfstp_1, read from its CDL: `.SUBCKT ... CLK D SET_B VGND
VNB VPB VPWR Q`). SET_B = 0 forces Q = 1 at once, whatever CLK does.
24 sites (11.04 um x 2.72 um) of the hd template, 28 transistors
(rastel__dff_1 plus 4), the same size and count as rastel__dffr_1.

## Topology and why

The aim is the one of rastel__dff_1 (low clock load, low clock energy with
the data held): the set must not add a single device on CLK, ck or ckb.
So the set is built like rastel__dffr_1's reset, by turning two existing
gates into NAND2 with SET_B, and no clocked device is added.

rastel__dff_1's node convention is kept: D -> Dn (inverter) -> TG1 (open
while CLK low) -> m -> mb -> TG2 (open while CLK high) -> s -> sb -> Q
(inverter). For Q = 1 the nodes must be sb = 0, s = 1, mb = 1, m = 0. An
active-low input can force a node to 1 only through a NAND (without an
extra SET_B inverter), so the two set gates sit on the two nodes that must
be 1, s and mb; this is rastel__dffr_1 mirrored (there the reset gates sit
on sb and m):

- **master forward gate: mb = NAND2(m, SET_B).** mb has no other driver
  (TG2 only passes mb on to s), so the set writes mb = 1 in either clock
  phase without a fight. With CLK high TG2 passes it to s = 1, sb = 0,
  Q = 1; the master keeper (on) writes m = !mb = 0, so the master stays set
  after a release.
- **slave keeper: s = NAND2(sb, SET_B), clocked (on while CLK low).** With
  CLK low TG2 is off and the keeper is the only driver of s: the set writes
  s = 1, the slave inverter sb = 0, Q = 1. With CLK high the keeper is off
  and s follows mb (set by the master NAND). n stack s - ckb - SET_B - sb -
  VGND, p s - ck - py1 - (SET_B || sb) - VPWR: rastel__dffr_1's master keeper
  with m -> s, mb -> sb and the clock phases swapped.
- **No contention:** each set gate is the only driver of its node whenever
  it is enabled (mb has one driver; s is driven by TG2 only while the keeper
  is off). Largest VPWR current in the set bench below (SET_B asserted with
  CLK high, held over an edge, released): 9.9 uA (CDL tt), 8.8 uA
  (extracted tt), a switching peak of the size of rastel__dffr_1's (8.8 uA
  CDL); a fight would draw tens of uA.
- **Clock load unchanged:** CLK sees the one minimum inverter of the local
  clock buffer, ck/ckb the same 8 gates as rastel__dff_1 (measured CLK cap
  below, the same as rastel__dffr_1's).
- **Cost:** the set path is three gates to Q in both phases (CLK low:
  keeper NAND -> slave inverter -> output; CLK high: master NAND -> TG2 ->
  slave inverter -> output), one more than rastel__dffr_1's reset (slave
  NAND -> output), because the node that must be 1 at the slave is s, not
  sb. Putting the set on sb instead needs sb = 0, i.e. a NOR with an
  inverted SET_B (2 more transistors and an extra gate delay on the SET_B
  side) plus a set of the master; rejected for area and for no gain in
  SET_B->Q.
- Rejected: the master keeper as the master set gate (as in dffr_1). It
  would have to force m = 0, which needs an AND-type (NOR with inverted
  SET_B) gate; the forward NAND forces mb = 1 directly.
- All devices minimum (nfet 0.42/0.15, pfet_hvt 0.42/0.15) except the
  output inverter (0.65 / 0.84); pull-ups pfet_01v8_hvt, pull-downs
  nfet_01v8.

Release behaviour: SET_B released while CLK is high leaves Q = 1 (m = 0 held
by the master keeper, so mb = NAND(0, 1) = 1); released while CLK is low,
the master follows D and the next edge captures normally.

## Verification on the transistor netlist (ngspice, combined models)

Set bench (scratch, not kept; the same sequence as rastel__dffr_1's reset
bench, mirrored): D = 0; capture (Q = 0); SET_B falls while CLK is high (Q
must rise), held over a rising edge (Q stays 1), released while CLK is high
(Q stays 1); next edge captures 0; SET_B pulse while CLK is low (Q rises,
stays 1 after release); next edge captures 0; D = 1 captured. CLK period
4 ns, 100 ps ramps, 5 fF on Q. Samples must be within 10 % of the rails.

Samples at 2.5, 6.8, 10, 12, 14, 16.45, 16.9, 18, 26 ns (expected 0 1 1 1 0 1 1 0 1).
SET_B->Q rise at 50 % (5 fF, 100 ps ramps) in each clock phase; largest VPWR
current over the set/hold/release stretch (5.4-10 ns).

| | CDL tt (1.8 V, 25 C) | CDL ss (1.6 V, 100 C) | extracted tt | extracted ss |
|---|---|---|---|---|
| rastel__dffs_1, all 9 Q samples | pass | pass | pass | pass (worst 0.02 V from the rail) |
| rastel__dffs_1 SET_B -> Q rise, CLK high / CLK low (ns) | 0.252 / 0.260 | 0.402 / 0.415 | 0.408 / 0.416 | 0.674 / 0.652 |
| rastel__dffs_1 largest VPWR current (uA) | 9.9 | 7.8 | 8.8 | 7.3 |
| rastel__dffs_2, all 9 Q samples | pass | pass | pass | pass |
| rastel__dffs_2 SET_B -> Q rise, CLK high / CLK low (ns) | 0.258 / 0.271 | 0.417 / 0.440 | 0.412 / 0.427 | 0.686 / 0.675 |

Damaged copies of the CDL fail the bench: without the slave keeper's SET_B
devices (XMN15 gate tied high, XMP15 gate tied high) the set with CLK low
does nothing (Q stays 0 at 16.45 and 16.9 ns); without the master NAND's
SET_B devices the set with CLK high does nothing (Q stays 0 at 6.8-12 ns).
(A first version of the bench sampled at 16.3 ns, 0.75 ns after SET_B fell:
at ss on the extracted netlist Q was then still rising, at 86 % of VDD.)

flow/simcheck.tcl (random CLK/D/SET_B against the Verilog model) passes on
the extracted netlist at tt and ss (make check).

## Layout

- Strips: A clock buffer (tech/rastel.tcl `clockbuf`) | B1 input inverter,
  TG1, master keeper (as dff_1) | B2 master NAND, TG2, slave keeper NAND |
  C slave inverter, output inverter (as dff_1).
- Master NAND: `[c5s: n VGND / p mb] G4 m [cy: p VPWR] G14 SET_B [c6 mb]`:
  the output mb is on both ends (p at c5s, n and p at c6), so that c6 is
  shared with TG2; the p contact of c5s joins c6 by the mb lane, which also
  carries mb back to the master keeper's gate G11.
- Slave keeper NAND: `[c7 s] G8 (n ckb / p ck) [cz: p py1] G15 SET_B
  [c8s: p VPWR] G10 sb [c12s: n VGND / p py1]`, the shape of dffr_1's master
  keeper; cz and c12s are joined by a li1 link below c8s's VPWR contact.
- SET_B: met1 track T2 from G14 (right of the m wire, which ends at G4) to
  G15, down to T0 (free right of G8) and a li1 riser to G15's contact. G15
  is placed on a li1 track so that its riser carries the SET_B pin (track
  row 1).
- s reaches G7 (slave inverter, strip C) by a li1 lane across the keeper
  and the diffusion gap to a poly contact left of c9 (sb column), then a
  poly bar across c9 (poly under li1, no contact). The contact sits higher
  than the lane to keep poly.2 from G10's contact pad.
- sb: a li1 lane from G10's contact (one-sided pad, pcont_h, under the s
  lane) across the gap and c9 to G9 (as dff_1's lane from c9 to G9).
- Procedures used from tech/rastel.tcl: clockbuf, pcont_h, splitgate_h,
  railn, railp (the last four written for rastel__dffr_1).
- rastel__dffs_2 is drawn by this script with `nout 2` and `wp7`.

## Numbers (char/char.tcl -set SET_B)

Mid point of the tables: CLK / SET_B slew 0.2 ns, load 6 fF; constraints at the first
grid point (CLK slew 0.01 ns, D / SET_B slew 0.01 ns). Values from the char.tcl runs of
`make` (RC-extracted netlist, combined models); SET_B->Q is the slower of the two clock
phases per table point (here CLK low at the mid point).

| | extracted tt_025C_1v80 | extracted ss_100C_1v60 | extracted ff_n40C_1v95 |
|---|---|---|---|
| CLK->Q rise / fall (ns) | 0.460 / 0.548 | 0.741 / 0.899 | 0.327 / 0.381 |
| SET_B->Q rise / transition (ns) | 0.488 / 0.112 | 0.774 / 0.155 | 0.365 / 0.094 |
| CLK / D / SET_B pin cap (fF) | 1.62 / 1.69 / 3.34 | 1.58 / 1.64 / 3.30 | 1.66 / 1.73 / 3.37 |
| setup rise / fall (ns) | 0.144 / 0.105 | 0.242 / 0.203 | 0.102 / 0.070 |
| hold rise / fall (ns) | -0.039 / -0.012 | -0.074 / -0.004 | -0.023 / -0.016 |
| recovery / removal (ns) | -0.168 / 0.219 | -0.285 / 0.375 | -0.117 / 0.152 |
| SET_B min pulse low (ns), CLK low / high | 0.268 / 0.197 | 0.464 / 0.314 | 0.188 / 0.139 |
| CLK min pulse high / low (ns) | 0.185 / 0.334 | 0.332 / 0.555 | 0.119 / 0.242 |
| leakage Q=1 / Q=0 (nW) | 0.070 / 0.077 | 0.084 / 0.076 | 0.105 / 0.113 |
| char.tcl run time (s, make -j2 on a shared machine) | 520 | 561 | 591 |


Against rastel__dffr_1 (same runs, tt): CLK pin capacitance is the same
(1.62 fF: the set adds nothing on the clock), D 1.69 fF the same;
CLK->Q 0.460 / 0.548 ns against 0.495 / 0.534 ns. Setup rise is 35 ps
longer (0.144 against 0.109 ns): mb falls through the master NAND's two
series nfets (m, SET_B) instead of one inverter nfet. SET_B->Q (0.488 ns)
is 0.20 ns longer than RESET_B->Q (0.286 ns): one more gate, as argued
above. SET_B loads 3.34 fF (four minimum gates and the met1 route from G14
to G15), less than dffr_1's RESET_B (4.29 fF, a longer route).
Recovery is negative for the same reason as in dffr_1: a release up to
0.17 ns after the edge still lets the edge capture D (the master keeper
only turns on with the edge, m is still Dn when mb is released).
