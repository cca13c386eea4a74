# rastel__dffs_2: notes

Function: Q takes the value of D at each rising edge of CLK; SET_B low forces Q high at once (asynchronous, over the clock). Double output drive.

Static positive-edge D flip-flop with asynchronous active-low set and
double output drive, pins `CLK D SET_B VGND VNB VPB VPWR Q` (as
rastel__dffs_1 and the kit's dfstp). 25 sites (11.50 um x 2.72 um), 30
transistors.

## What differs from rastel__dffs_1 and why

The circuit is rastel__dffs_1's (cells/rastel__dffs_1/notes.md: set NANDs on
the master forward gate and the slave keeper). As rastel__dff_2 is to
rastel__dff_1:

1. **Output inverter doubled**: XMN9/XMP9 and XMN16/XMP16 (nfet 0.65/0.15,
   pfet_01v8_hvt 0.84/0.15 each).
2. **Slave inverter pfet XMP7 0.42 -> 0.63** (sb <- s), the value chosen
   for rastel__dff_2: in dffs the slave forward gate is a plain inverter as
   in dff_1/dff_2 (the set sits on s, not on sb), so dff_2's sweep applies.
   Checked on this cell (hand CDL, same deck as dff_2's notes, tt 25 C
   1.8 V, ps, Q rise / Q fall):

| netlist | 3.43 fF | 7 fF | 14 fF | 28 fF |
|---|---|---|---|---|
| rastel__dffs_1 | 227/265 | 259/283 | 321/311 | 443/359 |
| dffs_2, XMP7 0.42 | 229/292 | 247/306 | 278/327 | 340/358 |
| **dffs_2, XMP7 0.63 (chosen)** | 244/261 | **262/273** | 293/290 | 355/318 |

At 7 fF (twice dffs_1's 3.43 fF reference) the worst edge is 273 ps,
8 ps above dffs_1's 265 ps at 3.43 fF; with XMP7 left at 0.42 it would be
306 ps.

## Layout

Drawn by cells/rastel__dffs_1/rastel__dffs_1.tcl (the script of
rastel__dffs_2 sets `nout 2`, `wp7 0.63` and sources it; the Makefile makes
the dffs_2 layout depend on that script):

- Strip C: `[c9 sb] G7 s [c10 rail] G9 sb [c11 Q] G12o sb [c12o rail]`,
  p diffusion 0.63 um at G7, 0.84 um from poly.7 left of G9; G12o gets sb
  through a poly bar from G9's contact across c11 at track-2 height.
- 11.50 um (25 sites) against dffs_1's 11.04 um.

## Numbers (char/char.tcl -set SET_B)

Mid point of the tables: CLK / SET_B slew 0.2 ns, load 6 fF; constraints at the first
grid point (CLK slew 0.01 ns, D / SET_B slew 0.01 ns). Values from the char.tcl runs of
`make` (RC-extracted netlist, combined models); SET_B->Q is the slower of the two clock
phases per table point (here CLK low at the mid point).

| | extracted tt_025C_1v80 | extracted ss_100C_1v60 | extracted ff_n40C_1v95 |
|---|---|---|---|
| CLK->Q rise / fall (ns) | 0.466 / 0.527 | 0.758 / 0.845 | 0.326 / 0.368 |
| SET_B->Q rise / transition (ns) | 0.494 / 0.071 | 0.790 / 0.099 | 0.365 / 0.059 |
| CLK / D / SET_B pin cap (fF) | 1.62 / 1.69 / 3.34 | 1.58 / 1.64 / 3.30 | 1.66 / 1.73 / 3.37 |
| setup rise / fall (ns) | 0.144 / 0.109 | 0.238 / 0.203 | 0.102 / 0.070 |
| hold rise / fall (ns) | -0.039 / -0.008 | -0.074 / -0.004 | -0.023 / -0.012 |
| recovery / removal (ns) | -0.168 / 0.219 | -0.281 / 0.375 | -0.117 / 0.152 |
| SET_B min pulse low (ns), CLK low / high | 0.297 / 0.199 | 0.504 / 0.323 | 0.208 / 0.142 |
| CLK min pulse high / low (ns) | 0.197 / 0.332 | 0.363 / 0.555 | 0.125 / 0.242 |
| leakage Q=1 / Q=0 (nW) | 0.072 / 0.084 | 0.092 / 0.079 | 0.107 / 0.126 |
| char.tcl run time (s, make -j2 on a shared machine) | 517 | 529 | 554 |

