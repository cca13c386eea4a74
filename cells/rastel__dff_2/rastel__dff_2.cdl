* rastel__dff_2: static positive-edge D flip-flop, Q output, double drive
* (same circuit as rastel__dff_1 except the output stage, see notes.md).
* Hand-written schematic (never derived from the layout).
* Topology: transmission-gate master-slave, clocked (tristate) keepers.
*   CLK -> ckb -> ck (local clock pair, the only clocked nodes)
*   D -> Dn (input inverter: the D pin sees two small gates only)
*   Dn --TG1 (open while CLK low)--> m ; m -> mb (inverter)
*   mb -> m through a tristate inverter enabled while CLK is high
*   mb --TG2 (open while CLK high)--> s ; s -> sb (inverter)
*   sb -> s through a tristate inverter enabled while CLK is low
*   sb -> Q (output inverter; s itself carries only minimum gates)
* Pin order as the hd kit: inputs, VGND VNB VPB VPWR, outputs.
.SUBCKT rastel__dff_2 CLK D VGND VNB VPB VPWR Q
* local clock buffer
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input inverter
XMN0 Dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: input transmission gate, forward inverter, clocked feedback
XMN3 Dn ckb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 Dn ck m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 m ck nx1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 nx1 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m ckb px1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 px1 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: transmission gate, forward inverter (pull-up widened to 0.63 to
* drive the doubled output gate, see notes.md), clocked feedback
XMN6 mb ck s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 mb ckb s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMN8 s ckb nx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 nx sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 s ck px VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 px sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter, two parallel fingers
XMN9 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN12 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
