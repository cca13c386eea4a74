* rastel__rsync_1: reset synchroniser. RESET_B = 0 forces Q = 0 at once
* (asynchronous assert); after RESET_B rises, Q rises at the second rising
* CLK edge (synchronous release). No D pin: stage 1's D is tied high inside.
* Hand-written schematic (never derived from the layout).
* Two reset flops of the rastel__dffr_1 kind (transmission-gate master-slave,
* clocked keepers; master keeper = clocked NAND2(mb, RESET_B), slave forward
* gate = NAND2(s, RESET_B)) sharing ONE local clock buffer (CLK -> ckb -> ck).
*   stage 1: D = 1, so its input inverter output would be 0: TG1 is a single
*            nfet (gate ckb) from VGND to m1 (no pfet: it would pass VGND).
*            m1 -> mb1 -> TG2 -> s1 -> q1 = NAND(s1, RESET_B).
*            q1 = NOT (stage-1 state), the polarity stage 2's TG1 needs.
*   stage 2: q1 --TG1--> m2 -> mb2 -> TG2 -> s2 -> sb2 = NAND(s2, RESET_B)
*            -> Q (output inverter).
* Reset state: m = 1, mb = 0, s = 0, q1/sb2 = 1, Q = 0 in both stages.
* Stage 1's slave NAND has its n stack in the order VGND - s1 - RESET_B - q1
* (the layout's order; stage 2 keeps dffr_1's order q1/sb - s - RESET_B - VGND).
* Pin order as the hd kit: inputs, VGND VNB VPB VPWR, outputs.
.SUBCKT rastel__rsync_1 CLK RESET_B VGND VNB VPB VPWR Q
* shared local clock buffer
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1 master: TG1 nfet from VGND (D = 1), forward inverter, keeper
XMN3 VGND ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 mb1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 m1 ck nx1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 nx1 RESET_B nx2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 nx2 mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m1 ckb px1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 px1 mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP12 px1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1 slave: TG2, forward NAND2(s1, RESET_B) = q1, clocked keeper
XMN6 mb1 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 mb1 ckb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 nr1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN13 q1 RESET_B nr1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 q1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP13 q1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 s1 ckb nx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 nx q1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 s1 ck px VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 px q1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 2 master: TG1 fed from q1, forward inverter, keeper
XMN23 q1 ckb m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP23 q1 ck m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN24 mb2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP24 mb2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN25 m2 ck nx3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN32 nx3 RESET_B nx4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN31 nx4 mb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP25 m2 ckb px3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP31 px3 mb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP32 px3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 2 slave: TG2, forward NAND2(s2, RESET_B) = sb2, clocked keeper
XMN26 mb2 ck s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP26 mb2 ckb s2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN27 sb2 s2 nr2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN33 nr2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP27 sb2 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP33 sb2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN28 s2 ckb nx5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN30 nx5 sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP28 s2 ck px5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP30 px5 sb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN9 Q sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 Q sb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
