# rastel__dffr_1: notes

Function: Q takes the value of D at each rising edge of CLK; RESET_B low forces Q low at once (asynchronous, over the clock).

Static positive-edge D flip-flop with asynchronous active-low reset,
pins `CLK D RESET_B VGND VNB VPB VPWR Q` (the order of the kit's
sky130_fd_sc_hd__dfrtp_1, read from its CDL: `.SUBCKT ... CLK D RESET_B VGND
VNB VPB VPWR Q`). RESET_B = 0 forces Q = 0 at once, whatever CLK does.
24 sites (11.04 um x 2.72 um) of the hd template, 28 transistors
(rastel__dff_1 plus 4).

## Topology and why

rastel__dff_1 (transmission-gate master-slave, clocked tristate keepers, see
cells/rastel__dff_1/notes.md) with its node convention unchanged:
D -> Dn (inverter) -> TG1 (open while CLK low) -> m -> mb -> TG2 (open while
CLK high) -> s -> sb -> Q (inverter); Dn = !D, m = Dn, mb = !m, s = mb,
sb = !s, Q = !sb = D.

For Q = 0 the nodes must be sb = 1, s = 0, mb = 0, m = 1. An active-low input
can only force a node to 1 through a NAND, so the two reset gates sit on the
two nodes that must be 1:

- **slave forward gate: sb = NAND2(s, RESET_B).** Reset pulls sb to 1 in
  either clock phase, so Q falls one gate + the output inverter after RESET_B
  (0.153-0.156 ns CDL tt, 0.21 ns extracted, 5 fF). With CLK low the slave keeper
  (on) then writes s = 0; with CLK high TG2 passes mb = 0 (next point).
- **master keeper: m = NAND2(mb, RESET_B), clocked (on while CLK high).**
  With CLK high TG1 is off, the keeper is the only driver of m and writes
  m = 1, mb = 0. With CLK low the keeper is off and the master follows D
  through TG1; it need not be reset then: TG2 is off, and at the next CLK
  rise (RESET_B still low) the keeper takes over and writes m = 1. n stack
  m - ck - RESET_B - mb - VGND, p m - ckb - px1 - (mb || RESET_B) - VPWR.
- **No contention:** every reset gate is the only driver of its node
  whenever it is enabled (sb has no other driver; m is driven by TG1 only
  while the keeper is off). Measured: the largest VPWR current during the
  reset runs is 8.8 uA (CDL tt, a switching peak); the mean current while
  RESET_B is held low is 10 nA (CDL tt), of the order of a settling internal
  node, nowhere near a fight (tens of uA).
- Rejected: forward NAND in the master (the brief's first suggestion) forces
  mb = 1, which with this node convention gives Q = 1; a NOR version needs an
  RESET_B inverter (2 more transistors and one more gate of delay).
- RESET_B pin: 4 minimum gates (1.74 fF CDL, 4.29 fF extracted: the met1
  route across the cell, see Layout).
- All devices minimum (nfet 0.42/0.15, pfet_hvt 0.42/0.15) except the output
  inverter (0.65 / 0.84); pull-ups pfet_01v8_hvt, pull-downs nfet_01v8.

Release behaviour: RESET_B released while CLK is high leaves Q = 0 (the
master holds m = 1 through its keeper, now an inverter); released while CLK
is low, the master follows D and the next edge captures normally.

## Verification on the transistor netlist (ngspice, combined models)

Reset bench (scratch, build/rastel__dffr_1/rst/gen.sh + run.sh <netlist>,
not kept in the repo): D = 1; capture (Q = 1); RESET_B falls while CLK is high
(Q must fall), held over a rising edge (Q stays 0), released while CLK is high
(Q stays 0); next edge captures 1; RESET_B pulse while CLK is low (Q falls,
stays 0 after release); next edge captures 1; D = 0 captured. Samples must
be within 10 % of the rails.

| | CDL tt (1.8 V, 25 C) | CDL ss (1.6 V, 100 C) | extracted tt | extracted ss |
|---|---|---|---|---|
| all 9 Q samples | pass | pass | pass | pass (the mb probe has no name in the extracted netlist) |
| RESET_B -> Q fall, CLK high (ns, 5 fF, 100 ps ramp) | 0.153 | 0.235 | 0.212 | 0.330 |
| RESET_B -> Q fall, CLK low (ns) | 0.156 | 0.236 | 0.211 | 0.328 |

A damaged CDL (master keeper without its RESET_B devices) fails the bench
(Q goes back to 1 after a release with CLK high); flow/simcheck.tcl also
fails on a CDL without the slave NAND (first mismatch at cycle 5).

## Layout

- Strips: A clock buffer (as dff_1) | B1 input inverter, TG1, master keeper
  | B2 master forward inverter, TG2, slave keeper, slave NAND | C output
  inverter (wider devices).
- Master keeper: [m] G5 (ck/ckb split) [cx: px1] G12 RESET_B [c5: VPWR, p
  only] G11 mb [c12: VGND n / px1 p]; the two px1 contacts are joined by a
  li1 link under c5's VPWR contact.
- Slave NAND shares the rail column c8 with the slave keeper: [c8 rail] G13
  RESET_B [s1: sb, p only] G7 s [s0: sb n / VPWR p].
- RESET_B needs a met1 track from G12 (master) to G13 (slave), and the four
  clock tracks T0, T1, T3, T4 of dff_1 are full across the master, so T2
  carries RESET_B (G12 -> c8), which drops to T0 (free right of G8) to reach
  G13. m and s, which used T2 in dff_1, run on li1 lanes instead; the lanes
  cross the split gates G5 and G8 between their n and p poly contacts, which
  is possible because those n contacts have their li1 pad widened along x
  (li.5 enclosure in one direction) instead of along y, and G8's p contact
  reaches T3 through an mcon on the contact (no li1 riser). The procedures
  `pcont_h`, `splitgate_h`, `railn`, `railp` written for this cell now live
  in tech/rastel.tcl (rastel__dffr_2 and the dffs cells use them too); the
  clock buffer is tech/rastel.tcl's `clockbuf` block.
- Pins CLK, D, RESET_B, Q are li1 on li1 track centres; RESET_B is a stub
  from G13's riser at track row 1.

## Numbers (char/char.tcl -reset RESET_B)

Mid point: CLK / RESET_B slew 0.2 ns, load 6 fF; constraints at the first
grid point (CLK slew 0.01 ns, D / RESET_B slew 0.01 ns).

| | CDL tt | extracted tt | extracted ss (1.6 V, 100 C) |
|---|---|---|---|
| CLK->Q rise / fall (ns) | 0.289 / 0.286 | 0.495 / 0.534 | 0.810 / 0.871 |
| RESET_B->Q fall / transition (ns) | 0.227 / 0.047 | 0.286 / 0.069 | 0.412 / 0.102 |
| CLK / D / RESET_B pin cap (fF) | 1.08 / 1.09 / 1.74 | 1.62 / 1.69 / 4.29 | 1.58 / 1.65 / 4.23 |
| setup rise / fall (ns) | 0.059 / 0.070 | 0.109 / 0.098 | 0.191 / 0.184 |
| hold rise / fall (ns) | -0.020 / -0.023 | -0.035 / 0.000 | -0.070 / 0.012 |
| recovery / removal (ns) | -0.082 / 0.109 | -0.168 / 0.227 | -0.242 / 0.395 |
| RESET_B min pulse low (ns), CLK low / high | 0.110 / 0.151 | 0.168 / 0.274 | 0.280 / 0.469 |
| CLK min pulse high / low (ns) | 0.087 / 0.139 | 0.174 / 0.320 | 0.332 / 0.550 |
| leakage Q=1 / Q=0 (nW) | 0.069 / 0.063 | 0.069 / 0.063 | 0.069 / 0.060 |

Recovery is negative: with CLK low the master follows D even while RESET_B
is low, so a release up to 0.17 ns after the edge still lets the edge
capture D; removal says RESET_B must stay low 0.23 ns after the edge for
the reset to win. The recovery + removal window is 0.06 ns wide.
char.tcl run time (extracted, one ngspice session): 269 s at tt (the reset
measurements take 38 s of it), 259 s at ss. CDL at tt: 76 s.
