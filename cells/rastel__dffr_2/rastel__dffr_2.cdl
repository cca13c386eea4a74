* rastel__dffr_2: static positive-edge D flip-flop, asynchronous active-low
* reset RESET_B (RESET_B = 0 forces Q = 0 at once, whatever CLK does).
* Hand-written schematic (never derived from the layout).
* Topology: rastel__dff_1 (transmission-gate master-slave, clocked keepers)
* with the same node convention (Dn = !D, m = Dn, mb = !m, s = mb, sb = !s,
* Q = !sb) and two gates made NAND2 with RESET_B:
*   master keeper (enabled while CLK is high, TG1 then off):
*       m = NAND(mb, RESET_B), clocked       -> reset drives m = 1, mb = 0
*   slave forward gate:
*       sb = NAND(s, RESET_B)                -> reset drives sb = 1, Q = 0
* Reset while CLK low : sb = 1 at once (Q = 0); the slave keeper (on) writes
*   s = 0; the master is transparent (follows D) and is not reset, which is
*   harmless: TG2 is off, and at the next CLK rise the master keeper takes
*   over (m = 1) while RESET_B is still low.
* Reset while CLK high: sb = 1 at once; the master keeper (on, TG1 off)
*   writes m = 1, mb = 0, which TG2 passes to s = 0.
* No node is ever driven by two gates at once: each reset gate is the only
*   driver of its node whenever it is enabled.
* Pin order as the kit's dfrtp_1: CLK D RESET_B VGND VNB VPB VPWR Q.
.SUBCKT rastel__dffr_2 CLK D RESET_B VGND VNB VPB VPWR Q
* local clock buffer
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input inverter
XMN0 Dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: input transmission gate, forward inverter
XMN3 Dn ckb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Dn ck m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master keeper: clocked NAND2(mb, RESET_B), enabled while CLK is high
* (n stack m - ck - RESET_B - mb - VGND)
XMN5 m ck nx1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 nx1 RESET_B nx2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 nx2 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m ckb px1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 px1 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP12 px1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: transmission gate, forward NAND2(s, RESET_B), clocked feedback
XMN6 mb ck s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 mb ckb s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 sb s nr VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN13 nr RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.50 l=0.15
XMP13 sb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 s ckb nx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 nx sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 s ck px VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 px sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN9 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN14 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP14 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
