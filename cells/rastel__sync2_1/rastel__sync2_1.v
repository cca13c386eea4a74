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

`ifndef RASTEL_NO_BEHAV_TCHK
    // Behavioural equivalents of the checks above (Icarus ignores specify checks).
    // A violation is a strict "<" against the limit, as for $setuphold/$width.
    real t_clk_r, t_clk_f, t_d_r, t_d_f;
    initial begin
        t_clk_r = -1.0e9; t_clk_f = -1.0e9; t_d_r = -1.0e9; t_d_f = -1.0e9;
    end

    task automatic violate_d;
        notifier = (notifier === 1'b0) ? 1'b1 : 1'b0;
    endtask
    task automatic violate_clk;
        notifier_clk = (notifier_clk === 1'b0) ? 1'b1 : 1'b0;
    endtask

    always @(posedge CLK) begin
        if (($realtime - t_d_r) < T_SETUP_R) violate_d;     // setup, D rising
        if (($realtime - t_d_f) < T_SETUP_F) violate_d;     // setup, D falling
        if (($realtime - t_clk_f) < T_WL)    violate_clk;   // low pulse too short
        t_clk_r = $realtime;
    end
    always @(negedge CLK) begin
        if (($realtime - t_clk_r) < T_WH)    violate_clk;   // high pulse too short
        t_clk_f = $realtime;
    end
    always @(posedge D) begin
        if (($realtime - t_clk_r) < T_HOLD_R) violate_d;    // hold, D rising
        t_d_r = $realtime;
    end
    always @(negedge D) begin
        if (($realtime - t_clk_r) < T_HOLD_F) violate_d;    // hold, D falling
        t_d_f = $realtime;
    end
`endif
`endif
endmodule
`endcelldefine
