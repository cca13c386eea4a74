# rastel__dffr_2: notes

Function: Q takes the value of D at each rising edge of CLK; RESET_B low forces Q low at once (asynchronous, over the clock). Double output drive.

Static positive-edge D flip-flop with asynchronous active-low reset and
double output drive, pins `CLK D RESET_B VGND VNB VPB VPWR Q` (as
rastel__dffr_1 and the kit's dfrtp). 25 sites (11.50 um x 2.72 um), 30
transistors (rastel__dffr_1 plus the second output finger).

## What differs from rastel__dffr_1 and why

The circuit is rastel__dffr_1's (cells/rastel__dffr_1/notes.md: reset
NANDs on the master keeper and the slave forward gate). As rastel__dff_2 is
to rastel__dff_1 (cells/rastel__dff_2/notes.md), two things change:

1. **Output inverter doubled**: two parallel fingers (XMN9/XMP9,
   XMN14/XMP14: nfet 0.65/0.15, pfet_01v8_hvt 0.84/0.15).
2. **sb pull-up through s widened**: XMP7 (the slave NAND's pfet on s)
   0.42 -> 0.50 um. sb now carries the gates of both output fingers; its
   slow edge is the rise through XMP7 (Q fall). XMP13 (the RESET_B pfet of
   that NAND) stays minimum: it only acts during a reset, and the reset
   arc was fast already (0.29 ns extracted, dffr_1).

### Sizing sweep (ngspice-45, combined models, hand CDL, tt 25 C 1.8 V)

Deck as in rastel__dff_2's notes (X1 clk d rb 0 0 vdd vdd q, RESET_B at
VDD, CLK 20-80 % slew 0.122 ns, CLK->Q at 50 %, rise after 4.5 ns, fall
after 8.5 ns; loads by `alter` in one session). Scratch bench, not kept.
Values in ps, Q rise / Q fall.

| netlist | 3.43 fF | 7 fF | 14 fF | 28 fF |
|---|---|---|---|---|
| rastel__dffr_1 (single output) | 249/258 | 282/276 | 344/303 | 467/352 |
| dffr_2, XMP7 0.42 | 259/285 | 278/299 | 311/319 | 374/350 |
| **dffr_2, XMP7 0.50 (chosen)** | 265/269 | **284/282** | 318/301 | 380/331 |
| dffr_2, XMP7 0.55 | 269/263 | 288/275 | 321/293 | 384/322 |
| dffr_2, XMP7 0.63 | 274/252 | 294/264 | 327/281 | 390/309 |
| dffr_2, XMP7 0.55, XMN7/XMN13 0.55 | 260/267 | 278/280 | 311/298 | 373/327 |
| dffr_2, XMP7 0.63, XMN7/XMN13 0.65 | 258/260 | 276/272 | 308/289 | 371/317 |

0.50 balances rise and fall at 7 fF (twice dffr_1's 3.43 fF reference).
Widening the NAND's series nfets as well would gain another 6-8 ps but
needs a diffusion step inside the slave NAND (between G10 and G13, at the
shared VGND column c8), which was not worth the layout change.

### On the RC-extracted netlist (build/rastel__dffr_2/rastel__dffr_2.pex.spice, same deck)

| cell | 3.43 fF | 7 fF | 14 fF | 28 fF |
|---|---|---|---|---|
| rastel__dffr_1 | 439/491 | 478/512 | 550/545 | 692/601 |
| rastel__dffr_2 | 453/497 | 476/512 | 516/535 | 590/571 |

At 7 fF dffr_2's worst edge (512 ps) is 21 ps (4 %) above dffr_1's at
3.43 fF (491 ps); from 14 fF up dffr_2 is faster on both edges at the same
load. The doubled output loads sb, so at light load dffr_2 is 6-14 ps
slower than dffr_1.

## Layout

cells/rastel__dffr_2/rastel__dffr_2.tcl is rastel__dffr_1's script with
two changes:

- Strip B2: the p diffusion is widened to 0.50 um from poly.7 right of G13
  (the RESET_B gate of the slave NAND) to the strip end; G7 (s) keeps
  poly.4 from the step. The p-only sb contact s1 sits in the step.
- Strip C: `[cr3 rail] G9 sb [c11 Q] G12o sb [c12o rail]`: the second
  finger G12o shares the Q column and has its own rail column; it gets sb
  through a poly bar from G9's contact across c11 at track-2 height (poly
  under li1, no contact there, between the n and p diffusions).
- Width 11.50 um (25 sites) against dffr_1's 11.04 um (24): strip C grows
  by one gate and one rail column.

## Numbers (char/char.tcl -reset RESET_B)

Mid point: CLK / RESET_B slew 0.2 ns, load 6 fF; constraints at the first grid point
(CLK slew 0.01 ns, D / RESET_B slew 0.01 ns). Values from the char.tcl runs of `make`
(RC-extracted netlist, combined models).

| | extracted tt_025C_1v80 | extracted ss_100C_1v60 | extracted ff_n40C_1v95 |
|---|---|---|---|
| CLK->Q rise / fall (ns) | 0.497 / 0.536 | 0.824 / 0.859 | 0.344 / 0.373 |
| RESET_B->Q fall / transition (ns) | 0.307 / 0.063 | 0.452 / 0.093 | 0.237 / 0.048 |
| CLK / D / RESET_B pin cap (fF) | 1.62 / 1.69 / 4.30 | 1.58 / 1.65 / 4.23 | 1.66 / 1.73 / 4.33 |
| setup rise / fall (ns) | 0.109 / 0.098 | 0.191 / 0.184 | 0.078 / 0.062 |
| hold rise / fall (ns) | -0.035 / 0.004 | -0.070 / 0.012 | -0.023 / -0.004 |
| recovery / removal (ns) | -0.164 / 0.227 | -0.238 / 0.395 | -0.117 / 0.152 |
| RESET_B min pulse low (ns), CLK low / high | 0.217 / 0.274 | 0.363 / 0.469 | 0.153 / 0.188 |
| CLK min pulse high / low (ns) | 0.191 / 0.320 | 0.357 / 0.550 | 0.119 / 0.222 |
| leakage Q=1 / Q=0 (nW) | 0.072 / 0.069 | 0.076 / 0.062 | 0.107 / 0.110 |
| char.tcl run time (s, make -j2 on a shared machine) | 549 | 558 | 552 |

