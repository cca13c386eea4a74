// rastel__sync2_1 -- behavioural model of the Rastel two-stage synchroniser.
// Written for the Rastel library (not derived from any kit file).
//
// Function: two positive-edge flops in series on one clock, D -> q1 -> Q.
// Q after rising edge n is the value D had at rising edge n-1 (2-cycle latency
// counted in edges from D to Q: D captured at edge n-1 appears at Q at edge n).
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
// Timing checks and notifiers (same style as rastel__dff_1):
//   notifier      toggled by a setup/hold violation of D. It makes the FIRST stage (q1)
//                 X; the X reaches Q one rising edge later, as in the circuit (stage 2
//                 samples stage 1 at the next edge). In a synchroniser a D violation is
//                 the expected case, so simulations see the X one cycle after the
//                 violating edge and only for that cycle if stage 1 is then refreshed.
//   notifier_clk  toggled by a CLK high/low pulse-width violation: both stages go X.
//   Every notifier change forces the affected state to X (non-blocking, so it wins over
//   a capture in the same time step).
//   The specify block carries $setuphold / $width for simulators that implement them.
//   Icarus Verilog 13 does NOT execute specify timing checks (see rastel__dff_1.v); the
//   model therefore also carries equivalent behavioural checks that toggle the same
//   notifiers. Icarus: iverilog -g2012 -gspecify gives path delays + behavioural checks.
//
// The delay and limit values below are PROVISIONAL (from ngspice on the hand CDL at tt
// 25C 1.8V, see notes.md); they are to be replaced from characterisation (char/).
// Behavioural checks: cells/rastel_flop.vh (`include, compile with -I <repo>/cells).
`timescale 1ns/1ps
`celldefine
module rastel__sync2_1 (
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

    reg state1;       // stage 1 (the circuit holds it inverted on net q1)
    reg state2;       // stage 2, drives Q
    reg notifier;     // D setup/hold violations
    reg notifier_clk; // CLK pulse-width violations

    // capture: stage 2 takes stage 1's old value, stage 1 takes D (blocking, in this
    // order; the notifiers' X assignments below are non-blocking and win)
    always @(posedge CLK) begin
        state2 = state1;
        state1 = D;
    end
    always @(notifier)     state1 <= 1'bx;
    always @(notifier_clk) begin
        state1 <= 1'bx;
        state2 <= 1'bx;
    end

`ifdef USE_POWER_PINS
    wire pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
    wire q_int  = pwr_ok ? state2 : 1'bx;
`else
    wire q_int  = state2;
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
        (posedge CLK => (Q : D)) = (0.38, 0.36);   // Q follows stage 1, not D at this edge
        $setuphold(posedge CLK, posedge D, 0.10, 0.05, notifier);
        $setuphold(posedge CLK, negedge D, 0.15, 0.05, notifier);
        $width(posedge CLK, 0.30, 0, notifier_clk);
        $width(negedge CLK, 0.30, 0, notifier_clk);
    endspecify

    // Behavioural equivalents of the checks above (Icarus ignores specify checks):
    // shared with the other Rastel flops, see cells/rastel_flop.vh. D setup/hold
    // violations toggle notifier, CLK pulse-width violations notifier_clk.
`define RASTEL_NOTIFIER_CLK notifier_clk
`include "rastel_flop.vh"
`endif
endmodule
`endcelldefine
