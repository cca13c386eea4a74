* rastel__dffs_2: static positive-edge D flip-flop, asynchronous active-low
* set SET_B (SET_B = 0 forces Q = 1 at once, whatever CLK does), double
* output drive: rastel__dffs_1 with two output fingers (XMN9/XMP9,
* XMN16/XMP16) and the slave inverter pfet XMP7 widened to 0.63 (it drives
* both fingers; as rastel__dff_2, see notes.md).
* Hand-written schematic (never derived from the layout).
* Topology: rastel__dff_1 (transmission-gate master-slave, clocked keepers)
* with the same node convention (Dn = !D, m = Dn, mb = !m, s = mb, sb = !s,
* Q = !sb), mirrored from rastel__dffr_1: Q = 1 needs mb = 1 and s = 1, so
* the two gates that drive those nodes become NAND2 with SET_B:
*   master forward gate:
*       mb = NAND(m, SET_B)                  -> set drives mb = 1
*   slave keeper (enabled while CLK is low, TG2 then off):
*       s = NAND(sb, SET_B), clocked         -> set drives s = 1, sb = 0, Q = 1
* Set while CLK low : the slave keeper (on) writes s = 1; the master follows D
*   (not set), which is harmless: TG2 is off, and at the next CLK rise with
*   SET_B still low, mb = 1 passes through TG2 to s.
* Set while CLK high: mb = 1 at once, TG2 (on) passes it to s = 1; the master
*   keeper (on, TG1 off) writes m = !mb = 0, so mb stays 1 after a release.
* No node is ever driven by two gates at once: each set gate is the only
*   driver of its node whenever it is enabled.
* The series order of the stacks follows the layout (netgen does not permute
*   series devices).
* Pin order as the kit's dfstp_1: CLK D SET_B VGND VNB VPB VPWR Q.
.SUBCKT rastel__dffs_2 CLK D SET_B VGND VNB VPB VPWR Q
* local clock buffer
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input inverter
XMN0 Dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: input transmission gate, clocked keeper (on while CLK is high)
XMN3 Dn ckb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Dn ck m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 m ck nx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 nx mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m ckb px VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 px mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master forward gate: NAND2(m, SET_B) (n stack mb - SET_B - nq - m - VGND)
XMN14 mb SET_B nq VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 nq m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 mb SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: transmission gate (on while CLK is high)
XMN6 mb ck s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 mb ckb s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave keeper: clocked NAND2(sb, SET_B), enabled while CLK is low
* (n stack s - ckb - SET_B - sb - VGND; p s - ck - py1, py1 - (SET_B || sb) - VPWR)
XMN8 s ckb ny1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 ny1 SET_B ny2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 ny2 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 s ck py1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP15 py1 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 py1 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave forward inverter
XMN7 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* output inverter
XMN9 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN16 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP16 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
