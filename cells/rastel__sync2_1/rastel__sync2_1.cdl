* rastel__sync2_1: two-stage synchroniser, D -> stage 1 -> stage 2 -> Q, one clock.
* Hand-written schematic (never derived from the layout).
* Two master-slave flops of the rastel__dff_1 kind sharing ONE local clock
* buffer (CLK -> ckb -> ck): the CLK pin sees one minimum inverter.
*   stage 1: D -> Dn (input inverter); Dn --TG1 (CLK low)--> m1 -> mb1,
*            clocked keeper mb1 -> m1 (CLK high); mb1 --TG2 (CLK high)--> s1 -> q1,
*            clocked keeper q1 -> s1 (CLK low)
*   stage 2: q1 --TG1 (CLK low)--> m2 -> mb2, keeper; mb2 --TG2--> s2 -> sb2,
*            keeper; sb2 -> Q (output inverter)
* q1 is the inter-stage node: stage 1's slave inverter output. It carries the
* stage-1 value INVERTED (q1 = NOT state1), which is exactly the polarity
* stage 2's TG1 needs, so stage 1 has no output inverter and stage 2 no input
* inverter (4 transistors fewer than two dff_1 plus the shared clock buffer).
* Pin order as the hd kit: inputs, VGND VNB VPB VPWR, outputs.
.SUBCKT rastel__sync2_1 CLK D VGND VNB VPB VPWR Q
* shared local clock buffer
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1 input inverter
XMN0 Dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1 master
XMN3 Dn ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Dn ck m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 mb1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 m1 ck nx1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 nx1 mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m1 ckb px1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 px1 mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 1 slave (its inverter output is q1)
XMN6 mb1 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 mb1 ckb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 q1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 q1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 s1 ckb nx2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 nx2 q1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 s1 ck px2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 px2 q1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 2 master (TG1 fed from q1)
XMN13 q1 ckb m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 q1 ck m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN14 mb2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 mb2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN15 m2 ck nx3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN21 nx3 mb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP15 m2 ckb px3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP21 px3 mb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* stage 2 slave
XMN16 mb2 ck s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP16 mb2 ckb s2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN17 sb2 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP17 sb2 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN18 s2 ckb nx4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN20 nx4 sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP18 s2 ck px4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP20 px4 sb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN9 Q sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 Q sb2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
