# rastel__dff_2: notes

Function: Q takes the value of D at each rising edge of CLK (double output drive).

Static positive-edge D flip-flop with double output drive. Pins
`CLK D VGND VNB VPB VPWR Q`. Width 19 sites (8.74 um x 2.72 um), the same
as rastel__dff_1. 26 transistors.

## What differs from rastel__dff_1 and why

The circuit is rastel__dff_1's (same clock buffer, input inverter, master,
TG2, clocked slave keeper: see cells/rastel__dff_1/rastel__dff_1.cdl).
Two things change:

1. **Output inverter doubled**: two parallel fingers (XMN9/XMN12 nfet
   0.65/0.15, XMP9/XMP12 pfet_01v8_hvt 0.84/0.15), so about twice the
   load can be driven at the same delay.
2. **Slave forward inverter pull-up widened** (XMP7, sb <- s): pfet_hvt
   0.42 -> 0.63. Its nfet (XMN7) stays 0.42.

Why (2): node sb now carries the gates of both output fingers (2 x 1.49 um
of gate instead of 1.49 um) plus the slave keeper. With a minimum
inverter driving it, the slow edge is sb rising through the 0.42 um hvt
pfet, i.e. Q falling. Widening the pfet speeds Q fall but loads s (the
slave storage node, driven through TG2), which slows Q rise; widening the
nfet as well slows Q rise more than it helps. The sweep below picks the
pfet width that balances rise and fall.

### Measurements (ngspice-45, combined sky130 models, hand CDL, no parasitics)

Deck: `X1 clk d 0 0 vdd vdd q <cell>`, CLK `PULSE(0 V 1n 0.204n 0.204n 1.796n 4n)`
(20-80 % slew 0.122 ns), D `PULSE(0 V 3n 0.204n 0.204n 3.796n 8n)`, `CL q 0`,
`.option method=gear`, `tran 2p 12n`; CLK->Q at 50 %: rise = first Q rise
after 4.5 ns, fall = first Q fall after 8.5 ns. Loads by `alter CL` in one
`.control foreach`. Values in ps, rise/fall.

tt, 25 C, 1.8 V:

| netlist (XMN7 / XMP7 width, um) | 3.43 fF | 7 fF | 14 fF | 28 fF |
|---|---|---|---|---|
| rastel__dff_1 (0.42 / 0.42, single output) | 225/253 | 258/270 | 320/297 | 442/345 |
| dff_2, 0.42 / 0.42 (sb driver unchanged) | 228/280 | 245/293 | 277/313 | 339/344 |
| dff_2, 0.42 / 0.55 | 238/258 | 255/270 | | |
| **dff_2, 0.42 / 0.63 (chosen)** | 243/248 | **260/260** | 292/277 | 354/304 |
| dff_2, 0.42 / 0.84 | 257/233 | 274/243 | | |
| dff_2, 0.42 / 1.00 | 267/226 | 284/236 | | |
| dff_2, 0.55 / 0.55 | 234/262 | 251/275 | | |
| dff_2, 0.55 / 0.63 | 239/252 | 256/264 | | |
| dff_2, 0.55 / 0.84 | 253/237 | 270/247 | | |
| dff_2, 0.65 / 0.84 | 250/239 | 267/250 | 298/265 | 360/291 |

With the sb driver left at minimum, the doubled output costs 27 ps on Q
fall at light load and the worst edge at 7 fF (twice dff_1's 3.43 fF
reference) is 293 ps. With XMP7 = 0.63 the worst edge at 7 fF is 260 ps,
within 7 ps of rastel__dff_1's worst edge at half that load (253 ps), and
rise and fall are balanced. Q slew (20-80 %) at 7 fF: 54/33 ps (dff_1 at
3.43 fF: 51/32 ps).

ss, 100 C, 1.6 V (same deck):

| netlist | 3.43 fF | 7 fF | 14 fF | 28 fF |
|---|---|---|---|---|
| rastel__dff_1 | 363/411 | 409/438 | 495/479 | 667/552 |
| dff_2, 0.42 / 0.42 | 372/457 | 397/478 | 442/509 | 528/556 |
| dff_2, 0.42 / 0.63 (chosen) | 399/393 | 424/410 | 469/435 | 556/476 |

### On the RC-extracted netlist (build/<cell>/<cell>.pex.spice, same deck)

| corner | cell | 3.43 fF | 7 fF | 14 fF | 28 fF |
|---|---|---|---|---|---|
| tt | rastel__dff_1 | 389/460 | 426/480 | 496/513 | 635/569 |
| tt | rastel__dff_2 | 413/450 | 434/464 | 471/485 | 542/518 |
| ss | rastel__dff_1 | 643/759 | 693/790 | 790/839 | 981/922 |
| ss | rastel__dff_2 | 688/725 | 717/745 | 769/775 | 867/823 |

Parasitics add about 170-200 ps to both cells (they are the same in A/B).
At twice the load rastel__dff_2 matches rastel__dff_1: worst edge 464 ps at
7 fF against 460 ps at 3.43 fF (tt). At the same load dff_2 is faster on
Q fall everywhere and on Q rise from about 10 fF up; below that dff_1 is
8-24 ps faster on Q rise (the extra gate load of the wider XMP7 on s). Q slew at 28 fF tt: 226/97 ps (dff_1: 426/159 ps).

The Verilog model's CLK->Q path delay (0.43, 0.46) is the extracted tt value
at 7 fF; both are provisional until char/ characterises the cell.

## Layout

Groups A (clock buffer) and B (input inverter, master, TG2, slave keeper)
are rastel__dff_1's, drawn by the same code. Group C is new and continues
strip B after its last rail column c8 instead of starting a new strip
after a diffusion gap:

    ... G10 sb [c8 rail] G9 sb [c11 Q] G12 sb [c12 rail] G7 s [c9 sb]

- G9 and G12 are the two output fingers on 0.65/0.84 diffusion; they share
  the Q column c11. The diffusion widens poly.7 left of G9 (G9 is placed
  d_step from G10 so that G10 keeps poly.4 from the step).
- G12 carries the sb poly contact; G9 has no contact and is tied to G12 by
  a poly bar (L wide, at G12's contact height) across the Q column (poly
  under li1, no contact there).
- G7 (slave inverter, nfet 0.42 / pfet 0.63) sits after the rail column
  c12; the diffusion narrows poly.7 right of G12. G7 is d_ser from G12 as
  the two contact pads face each other at nearly the same height. Its
  drain column c9 (sb) is the last column of the cell.
- Nets: sb runs on met1 track T1 from c9 back to G12 and G10 (T1 carries
  ck only as far as G6); the contacts of G10 and G12 sit as low as
  licon.14 to the 0.65 um ndiff allows, with li1 risers down to T1
  (G10's contact is next to the diffusion step, so it cannot stay at pcn
  as in dff_1). s runs on met1 T2 from c7 to G7 (T2 carries m only as far
  as G4).
- Q pin on li1 at track row 5 next to c11; CLK and D as in dff_1.
- The C group ends at x = 8.335 um; with half a diffusion spacing to the
  edge that is 8.47 um, rounded up to 19 sites (8.74 um). 18 sites
  (8.28 um) would need about 0.2 um more from C, which the gate and
  contact spacings do not allow; merging strips A and B (no diffusion gap,
  about 0.56 um) would give it, but A and B are kept identical to
  rastel__dff_1 here.
