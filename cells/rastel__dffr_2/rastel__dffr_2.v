// rastel__dffr_2 -- behavioural model of the Rastel static positive-edge D flip-flop with
// asynchronous active-low reset, double output drive (same function and checks as
// rastel__dffr_1). Written for the Rastel library (not derived from any kit file).
//
// Ports: CLK D RESET_B [VGND VNB VPB VPWR] Q. With `USE_POWER_PINS the power pins are present
// and the positional order is CLK D RESET_B VGND VNB VPB VPWR Q (kit order: inputs, VGND VNB
// VPB VPWR, outputs), the same as the .cdl subckt.
//
// Function: RESET_B = 0 forces Q = 0 at once and has priority over CLK and over the timing
// checks (a violation while RESET_B is low leaves Q = 0). RESET_B = 1: Q takes D at the rising
// CLK edge. RESET_B = X/Z: Q is X unless it is already 0 (and a clock edge with D = 0 keeps 0).
//
// Macros:
//   FUNCTIONAL            zero-delay functional model: no specify block, no timing checks.
//   USE_POWER_PINS        adds the power pins; Q is X unless VPWR===1 and VGND===0.
//   RASTEL_NO_BEHAV_TCHK  disables the behavioural timing checks (see below).
//
// Timing checks and the notifier: as rastel__dff_1 (Icarus 13 parses but never executes
// specify timing checks, so equivalent behavioural checks toggle the same notifier). Every
// notifier change forces the stored state to X unless RESET_B is low. Checks:
//   setup/hold of D against the rising CLK edge (only while RESET_B is high),
//   CLK min pulse width high/low (only while RESET_B is high),
//   recovery: RESET_B rising less than T_REC before a rising CLK edge,
//   removal : RESET_B rising less than T_REM after a rising CLK edge,
//   RESET_B min pulse width low.
//
// The delay and limit values below are PROVISIONAL round figures at tt 25C 1.8V (CLK->Q path
// delay: ngspice on the RC-extracted netlist, CLK slew 0.12 ns, 7 fF on Q, see notes.md; limits
// as rastel__dffr_1; RESET_B->Q 0.29 ns, removal 0.25 ns from char.tcl on the extracted
// netlist, recovery kept at a conservative 0.20 ns where char.tcl measured -0.17 ns); the
// Liberty files carry the characterised tables.
`timescale 1ns/1ps
`celldefine
module rastel__dffr_2 (
    CLK,
    D,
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
    input  D;
    input  RESET_B;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
    output Q;

    reg state;      // value held by the slave latch
    reg notifier;   // toggled by every timing violation

    // asynchronous reset (level sensitive: also re-asserted whenever RESET_B changes)
    always @(RESET_B) begin
        if (RESET_B === 1'b0)      state = 1'b0;
        else if (RESET_B !== 1'b1) state = (state === 1'b0) ? 1'b0 : 1'bx;
    end
    // capture (blocking: the notifier's X assignment below is non-blocking and wins)
    always @(posedge CLK) begin
        if (RESET_B === 1'b1)      state = D;
        else if (RESET_B === 1'b0) state = 1'b0;
        else                       state = (state === 1'b0 && D === 1'b0) ? 1'b0 : 1'bx;
    end
    always @(notifier) if (RESET_B !== 1'b0) state <= 1'bx;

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
    localparam real T_REC     = 0.20;   // RESET_B rising before CLK rising (recovery)
    localparam real T_REM     = 0.25;   // RESET_B rising after CLK rising (removal)
    localparam real T_WRL     = 0.30;   // min RESET_B low pulse

    wire rb_hi = (RESET_B === 1'b1);

    specify
        (posedge CLK => (Q +: D)) = (0.48, 0.51);
        (negedge RESET_B => (Q +: RESET_B)) = (0.29, 0.29);
        $setuphold(posedge CLK &&& rb_hi, posedge D, 0.10, 0.05, notifier);
        $setuphold(posedge CLK &&& rb_hi, negedge D, 0.15, 0.05, notifier);
        $recrem(posedge RESET_B, posedge CLK, 0.20, 0.25, notifier);
        $width(posedge CLK &&& rb_hi, 0.30, 0, notifier);
        $width(negedge CLK &&& rb_hi, 0.30, 0, notifier);
        $width(negedge RESET_B, 0.30, 0, notifier);
    endspecify

`ifndef RASTEL_NO_BEHAV_TCHK
    // Behavioural equivalents of the checks above (Icarus ignores specify checks).
    // A violation is a strict "<" against the limit, as for $setuphold/$width/$recrem.
    real t_clk_r, t_clk_f, t_d_r, t_d_f, t_rb_r, t_rb_f;
    initial begin
        t_clk_r = -1.0e9; t_clk_f = -1.0e9; t_d_r = -1.0e9; t_d_f = -1.0e9;
        t_rb_r = -1.0e9; t_rb_f = -1.0e9;
    end

    task automatic violate;
        notifier = (notifier === 1'b0) ? 1'b1 : 1'b0;
    endtask

    always @(posedge CLK) begin
        if (rb_hi) begin
            if (($realtime - t_d_r) < T_SETUP_R) violate;   // setup, D rising
            if (($realtime - t_d_f) < T_SETUP_F) violate;   // setup, D falling
            if (($realtime - t_clk_f) < T_WL)    violate;   // low pulse too short
            if (($realtime - t_rb_r) < T_REC)    violate;   // recovery
        end
        t_clk_r = $realtime;
    end
    always @(negedge CLK) begin
        if (rb_hi && ($realtime - t_clk_r) < T_WH) violate; // high pulse too short
        t_clk_f = $realtime;
    end
    always @(posedge D) begin
        if (rb_hi && ($realtime - t_clk_r) < T_HOLD_R) violate;  // hold, D rising
        t_d_r = $realtime;
    end
    always @(negedge D) begin
        if (rb_hi && ($realtime - t_clk_r) < T_HOLD_F) violate;  // hold, D falling
        t_d_f = $realtime;
    end
    always @(posedge RESET_B) begin
        if (($realtime - t_clk_r) < T_REM) violate;      // removal
        if (($realtime - t_rb_f) < T_WRL)  violate;      // reset low pulse too short
        t_rb_r = $realtime;
    end
    always @(negedge RESET_B) t_rb_f = $realtime;
`endif
`endif
endmodule
`endcelldefine
