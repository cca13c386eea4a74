// rastel__rsync_1 -- behavioural model of the Rastel reset synchroniser.
// Written for the Rastel library (not derived from any kit file).
//
// Function: two reset flops in series on one clock, stage 1's D tied high (no D pin).
//   RESET_B = 0: both stages cleared at once, Q = 0 (asynchronous assert, no clock needed).
//   RESET_B = 1: at each rising CLK edge stage 2 takes stage 1's old value and stage 1 takes 1,
//   so after a release Q rises at the SECOND rising edge (synchronous release).
//   RESET_B = X/Z: a stage that is 0 stays 0, any other stage goes X; a clock edge then gives
//   stage 1 = X and stage 2 = 0 only if stage 1 was 0.
//
// Ports: CLK RESET_B [VGND VNB VPB VPWR] Q. With `USE_POWER_PINS the power pins are present and
// the positional order is CLK RESET_B VGND VNB VPB VPWR Q (kit order: inputs, VGND VNB VPB VPWR,
// outputs), the same as the .cdl subckt.
//
// Macros:
//   FUNCTIONAL            zero-delay functional model: no specify block, no timing checks.
//   USE_POWER_PINS        adds the power pins; Q is X unless VPWR===1 and VGND===0.
//   RASTEL_NO_BEHAV_TCHK  disables the behavioural timing checks (see below).
//
// Timing checks and notifiers (checked only while RESET_B is not low; a notifier change never
// touches a stage while RESET_B is low):
//   notifier_rr   recovery / removal of RESET_B against the rising CLK edge. In the circuit such
//                 an edge may or may not load the 1 into stage 1, while stage 2 loads stage 1's
//                 cleared 0 either way: stage 1 goes X, and Q shows the X one rising edge later
//                 (as a D violation of rastel__sync2_1).
//   notifier_w    CLK high/low pulse width and RESET_B low pulse width: both stages go X.
//   The specify block carries $recrem / $width for simulators that implement them. Icarus
//   Verilog 13 does NOT execute specify timing checks (see rastel__dff_1.v); the model also
//   carries equivalent behavioural checks that toggle the same notifiers.
//
// The delay and limit values below are round figures at tt 25C 1.8V from char/char.tcl -rsync on
// the extracted netlist (mid table point: slew 0.2 ns, load 6 fF; see notes.md), rounded up for
// the limits; the Liberty files carry the characterised tables and corners. Recovery: char.tcl
// measured -0.23 ns (a release up to 0.23 ns AFTER the edge still lets that edge count); the model
// keeps a small positive 0.05 ns so that a release at the edge itself is flagged. Removal: measured
// 0.24 ns at the fastest slews (0.62 ns at 0.6 ns slews), 0.30 ns here.
`timescale 1ns/1ps
`celldefine
module rastel__rsync_1 (
    CLK,
    RESET_B,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);
    input  CLK;
    input  RESET_B;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    output Q;

    reg state1;       // stage 1 (the circuit holds it inverted on net q1)
    reg state2;       // stage 2, drives Q
    reg notifier_rr;  // recovery / removal violations
    reg notifier_w;   // pulse-width violations

    // asynchronous clear (level sensitive: re-evaluated whenever RESET_B changes)
    always @(RESET_B) begin
        if (RESET_B === 1'b0) begin
            state1 = 1'b0;
            state2 = 1'b0;
        end else if (RESET_B !== 1'b1) begin
            state1 = (state1 === 1'b0) ? 1'b0 : 1'bx;
            state2 = (state2 === 1'b0) ? 1'b0 : 1'bx;
        end
    end
    // capture (blocking, stage 2 first; the notifiers' X assignments are non-blocking and win)
    always @(posedge CLK) begin
        if (RESET_B === 1'b1) begin
            state2 = state1;
            state1 = 1'b1;
        end else if (RESET_B === 1'b0) begin
            state1 = 1'b0;
            state2 = 1'b0;
        end else begin
            state2 = (state2 === 1'b0 && state1 === 1'b0) ? 1'b0 : 1'bx;
            state1 = 1'bx;
        end
    end
    always @(notifier_rr) if (RESET_B !== 1'b0) state1 <= 1'bx;
    always @(notifier_w)  if (RESET_B !== 1'b0) begin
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
    // limits (ns)
    localparam real T_WH  = 0.20;   // min CLK high pulse (char: 0.199)
    localparam real T_WL  = 0.45;   // min CLK low pulse (char: 0.435)
    localparam real T_REC = 0.05;   // RESET_B rising before CLK rising (recovery; char: -0.23)
    localparam real T_REM = 0.30;   // RESET_B rising after CLK rising (removal; char: 0.24)
    localparam real T_WRL = 0.30;   // min RESET_B low pulse (char: 0.257)

    wire rb_hi = (RESET_B === 1'b1);

    specify
        (posedge CLK => (Q +: 1'b1)) = (0.55, 0.55);
        (negedge RESET_B => (Q +: RESET_B)) = (0.28, 0.28);
        $recrem(posedge RESET_B, posedge CLK, 0.05, 0.30, notifier_rr);
        $width(posedge CLK &&& rb_hi, 0.20, 0, notifier_w);
        $width(negedge CLK &&& rb_hi, 0.45, 0, notifier_w);
        $width(negedge RESET_B, 0.30, 0, notifier_w);
    endspecify

`ifndef RASTEL_NO_BEHAV_TCHK
    // Behavioural equivalents of the checks above (Icarus ignores specify checks).
    // A violation is a strict "<" against the limit, as for $width/$recrem.
    real t_clk_r, t_clk_f, t_rb_r, t_rb_f;
    initial begin
        t_clk_r = -1.0e9; t_clk_f = -1.0e9; t_rb_r = -1.0e9; t_rb_f = -1.0e9;
    end

    task automatic violate_rr;
        notifier_rr = (notifier_rr === 1'b0) ? 1'b1 : 1'b0;
    endtask
    task automatic violate_w;
        notifier_w = (notifier_w === 1'b0) ? 1'b1 : 1'b0;
    endtask

    always @(posedge CLK) begin
        if (rb_hi) begin
            if (($realtime - t_clk_f) < T_WL)  violate_w;    // low pulse too short
            if (($realtime - t_rb_r) < T_REC)  violate_rr;   // recovery
        end
        t_clk_r = $realtime;
    end
    always @(negedge CLK) begin
        if (rb_hi && ($realtime - t_clk_r) < T_WH) violate_w; // high pulse too short
        t_clk_f = $realtime;
    end
    always @(posedge RESET_B) begin
        if (($realtime - t_clk_r) < T_REM) violate_rr;      // removal
        if (($realtime - t_rb_f) < T_WRL)  violate_w;       // reset low pulse too short
        t_rb_r = $realtime;
    end
    always @(negedge RESET_B) t_rb_f = $realtime;
`endif
`endif
endmodule
`endcelldefine
