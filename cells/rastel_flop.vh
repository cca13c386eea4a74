// cells/rastel_flop.vh -- behavioural timing checks shared by the Rastel flop models.
// Written for the Rastel library (not derived from any kit file). Plain Verilog-2005.
//
// Why: Icarus Verilog 13 parses specify-block timing checks ($setuphold, $width,
// $recrem) but never executes them, so every model also carries behavioural checks
// (always blocks on $realtime, same limits as its specify block) that toggle the same
// notifier reg(s). This file holds those checks once.
//
// Use: `include "rastel_flop.vh" inside the module, after the specify block, within the
// model's `ifndef FUNCTIONAL section (the file is empty under FUNCTIONAL or
// RASTEL_NO_BEHAV_TCHK). Compile with -I <repo>/cells (iverilog -I, yosys read_verilog -I).
// Before the `include the model declares:
//   reg notifier (or the regs named below), and
//   localparam real T_SETUP_R, T_SETUP_F, T_HOLD_R, T_HOLD_F, T_WH, T_WL   (ns).
// and may `define (each is `undef'd again at the end of this file, so nothing leaks into
// the next module of the same compilation):
//   RASTEL_TCHK_EN        expression; clock and D checks only while it is true
//                         (default 1'b1; e.g. rb_hi for a flop with reset)
//   RASTEL_NOTIFIER_D     reg toggled by D setup/hold violations   (default notifier)
//   RASTEL_NOTIFIER_CLK   reg toggled by CLK pulse-width violations (default notifier)
//   RASTEL_TCHK_CLK_RISE  extra statements run at a rising CLK edge while RASTEL_TCHK_EN,
//                         after the setup and low-pulse checks and BEFORE t_clk_r is
//                         updated (e.g. a recovery check); default none.
// It declares: real t_clk_r, t_clk_f, t_d_r, t_d_f (times of the last CLK/D edges,
// -1e9 at start; the model may read them, e.g. for a removal check) and the tasks
// violate_d / violate_clk (toggle the notifiers; the model may call them).
// A violation is a strict "<" against the limit, as for $setuphold/$width.
// The model's own `always @(<notifier>)` blocks turn a toggle into X.
`ifndef FUNCTIONAL
`ifndef RASTEL_NO_BEHAV_TCHK
`ifndef RASTEL_TCHK_EN
`define RASTEL_TCHK_EN 1'b1
`endif
`ifndef RASTEL_NOTIFIER_D
`define RASTEL_NOTIFIER_D notifier
`endif
`ifndef RASTEL_NOTIFIER_CLK
`define RASTEL_NOTIFIER_CLK notifier
`endif
`ifndef RASTEL_TCHK_CLK_RISE
`define RASTEL_TCHK_CLK_RISE
`endif
    real t_clk_r, t_clk_f, t_d_r, t_d_f;
    initial begin
        t_clk_r = -1.0e9; t_clk_f = -1.0e9; t_d_r = -1.0e9; t_d_f = -1.0e9;
    end

    task automatic violate_d;
        `RASTEL_NOTIFIER_D = (`RASTEL_NOTIFIER_D === 1'b0) ? 1'b1 : 1'b0;
    endtask
    task automatic violate_clk;
        `RASTEL_NOTIFIER_CLK = (`RASTEL_NOTIFIER_CLK === 1'b0) ? 1'b1 : 1'b0;
    endtask

    always @(posedge CLK) begin
        if (`RASTEL_TCHK_EN) begin
            if (($realtime - t_d_r) < T_SETUP_R) violate_d;     // setup, D rising
            if (($realtime - t_d_f) < T_SETUP_F) violate_d;     // setup, D falling
            if (($realtime - t_clk_f) < T_WL)    violate_clk;   // low pulse too short
            `RASTEL_TCHK_CLK_RISE
        end
        t_clk_r = $realtime;
    end
    always @(negedge CLK) begin
        if ((`RASTEL_TCHK_EN) && ($realtime - t_clk_r) < T_WH) violate_clk; // high pulse too short
        t_clk_f = $realtime;
    end
    always @(posedge D) begin
        if ((`RASTEL_TCHK_EN) && ($realtime - t_clk_r) < T_HOLD_R) violate_d; // hold, D rising
        t_d_r = $realtime;
    end
    always @(negedge D) begin
        if ((`RASTEL_TCHK_EN) && ($realtime - t_clk_r) < T_HOLD_F) violate_d; // hold, D falling
        t_d_f = $realtime;
    end
`endif
`endif
`undef RASTEL_TCHK_EN
`undef RASTEL_NOTIFIER_D
`undef RASTEL_NOTIFIER_CLK
`undef RASTEL_TCHK_CLK_RISE
