// rastel__dff_2 -- behavioural model of the Rastel static positive-edge D flip-flop,
// double output drive (same function and checks as rastel__dff_1).
// Written for the Rastel library (not derived from any kit file).
//
// Ports: CLK D [VGND VNB VPB VPWR] Q. With `USE_POWER_PINS the power pins are
// present and the positional order is CLK D VGND VNB VPB VPWR Q (kit order:
// inputs, VGND VNB VPB VPWR, outputs), the same as the .cdl subckt.
//
// Macros:
//   FUNCTIONAL            zero-delay functional model: no specify block, no timing checks.
//   USE_POWER_PINS        adds the power pins; Q is X unless VPWR===1 and VGND===0.
//   RASTEL_NO_BEHAV_TCHK  disables the behavioural timing checks (see below), e.g. in a
//                         simulator that implements the specify-block checks itself.
//
// Timing checks and the notifier:
//   Any timing violation toggles the reg `notifier`; every notifier change forces the
//   stored state to X (non-blocking, so it wins over a capture in the same time step).
//   The specify block carries the standard $setuphold / $width checks for simulators
//   that implement them (and for SDF back-annotation).
//   Icarus Verilog 13 does NOT execute specify timing checks: with -gspecify it parses
//   them silently and never toggles the notifier (without -gspecify it warns
//   "Timing checks are not supported" and ignores the whole specify block, path delays
//   included). The model therefore also carries equivalent behavioural checks (always
//   blocks on $realtime, same limits as the specify block) that toggle the same
//   notifier. In a simulator that runs both, a violation toggles the notifier twice;
//   the result is still X. Use RASTEL_NO_BEHAV_TCHK there if SDF-annotated limits
//   must be the only ones.
//   The behavioural checks are shared by all Rastel flops: cells/rastel_flop.vh,
//   `include'd below, so compile with -I <repo>/cells.
//   Icarus: iverilog -g2012 -gspecify ... gives path delays + behavioural checks;
//   without -gspecify it gives zero-delay Q + behavioural checks.
//
// The delay and limit values below are PROVISIONAL; they are to be replaced from
// characterisation (char/). The CLK->Q path delay is the ngspice value on the RC-extracted
// netlist at tt 25C 1.8V, CLK slew 0.12 ns, 7 fF on Q (cells/rastel__dff_2/notes.md);
// the limits are those of rastel__dff_1 (same master latch and clocking).
`timescale 1ns/1ps
`celldefine
module rastel__dff_2 (
    CLK,
    D,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);
    input  CLK;
    input  D;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    output Q;

    reg state;      // value held by the slave latch
    reg notifier;   // toggled by every timing violation

    // capture (blocking: the notifier's X assignment below is non-blocking and wins)
    always @(posedge CLK) state = D;
    always @(notifier)    state <= 1'bx;

`ifdef USE_POWER_PINS
    wire pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
    wire q_int  = pwr_ok ? state : 1'bx;
`else
    wire q_int  = state;
`endif
    buf (Q, q_int);

`ifndef FUNCTIONAL
    // provisional limits (ns)
    localparam real T_SETUP_R = 0.10;   // D rising before CLK rising
    localparam real T_SETUP_F = 0.15;   // D falling before CLK rising
    localparam real T_HOLD_R  = 0.05;   // D rising after CLK rising
    localparam real T_HOLD_F  = 0.05;   // D falling after CLK rising
    localparam real T_WH      = 0.30;   // min CLK high pulse
    localparam real T_WL      = 0.30;   // min CLK low pulse

    specify
        (posedge CLK => (Q +: D)) = (0.43, 0.46);
        $setuphold(posedge CLK, posedge D, 0.10, 0.05, notifier);
        $setuphold(posedge CLK, negedge D, 0.15, 0.05, notifier);
        $width(posedge CLK, 0.30, 0, notifier);
        $width(negedge CLK, 0.30, 0, notifier);
    endspecify

    // Behavioural equivalents of the checks above (Icarus ignores specify checks):
    // shared with the other Rastel flops, see cells/rastel_flop.vh.
`include "rastel_flop.vh"
`endif
endmodule
`endcelldefine
