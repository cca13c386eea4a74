// Self-checking Icarus testbench for the D flip-flops with asynchronous reset, rastel__dffr_<N>
// (cells/rastel__dffr_<N>/rastel__dffr_<N>.v). Parameterised by RASTEL_DUT (module name) and
// RASTEL_DUT_STR (the same as a string), which flow/vlog_test.sh sets for a cell rastel__dffr_<N>
// without a tests/cases/tb_<cell>.v. Ends with "PASS tb_rastel__dffr_<N>"
// ($finish, vvp exit 0) or "FAIL ..." lines and $fatal (vvp exit 1).
// The DUT is connected by position, so the kit pin order
// (CLK D RESET_B [VGND VNB VPB VPWR] Q) is checked as well.
`timescale 1ns/1ps
module tb_rastel__dffr;
    localparam real PER = 10.0;          // clock period (ns)
    localparam integer NRAND = 200;      // random cycles

    reg  CLK = 1'b0;
    reg  D   = 1'b0;
    reg  RESET_B = 1'b1;
    wire Q;
    integer errors = 0, rises = 0, falls = 0, resets = 0, i;
    integer seed = 32'h5eed_0d2f;
    reg exp_q, prev_q, rb;

`ifdef USE_POWER_PINS
    reg  vpwr_r = 1'b1;
    wire VPWR = vpwr_r, VGND = 1'b0;
    `RASTEL_DUT dut (CLK, D, RESET_B, VGND, VGND, VPWR, VPWR, Q);
`else
    `RASTEL_DUT dut (CLK, D, RESET_B, Q);
`endif

    task check(input reg expv, input [8*48-1:0] what);
        if (Q !== expv) begin
            errors = errors + 1;
            $display("FAIL %0s at t=%0t: Q=%b expected %b", what, $realtime, Q, expv);
        end
    endtask

    // one clean clock cycle: CLK low -> (D set mid low phase) -> rise -> check -> fall
    task cycle(input reg dval);
        begin
            #(PER/4) D = dval;
            #(PER/4) CLK = 1'b1;
            exp_q = RESET_B ? dval : 1'b0;
            #(1.0) check(exp_q, "capture");
            #(PER/2 - 1.0) CLK = 1'b0;
            #(0.5) check(exp_q, "hold during low phase");
        end
    endtask

    initial begin
        // ---- random D and RESET_B with a clock ----------------------------------
        // RESET_B changes only in the middle of the low phase (legal recovery/removal)
        // and stays low for at least one full cycle.
        prev_q = 1'bx;
        for (i = 0; i < NRAND; i = i + 1) begin
            rb = (($random(seed) & 7) != 0);
            if (!rb) resets = resets + 1;
            #(PER/8) RESET_B = rb;
            if (!rb) #(0.5) check(1'b0, "reset asserted (CLK low)");
            else #(0.5);
            #(-0.5 - PER/8);   // keep the cycle timing of cycle()
            cycle($random(seed) & 1);
            if (prev_q === 1'b0 && Q === 1'b1) rises = rises + 1;
            if (prev_q === 1'b1 && Q === 1'b0) falls = falls + 1;
            prev_q = Q;
        end
        if (rises < 20 || falls < 20 || resets < 10) begin
            errors = errors + 1;
            $display("FAIL random stimulus too weak: %0d rises %0d falls %0d resets", rises, falls, resets);
        end
        RESET_B = 1'b1;

        // ---- reset priority: asserted while CLK high, Q falls at once -------------
        cycle(1'b1);
        check(1'b1, "before reset (CLK low)");
        #(PER/4) CLK = 1'b1;                        // D = 1, Q stays 1
        #(1.0) RESET_B = 1'b0;
        #(0.5) check(1'b0, "reset asserted while CLK high");
        #(PER/2 - 1.5) CLK = 1'b0;
        #(PER/2) CLK = 1'b1;                         // clock edge with D = 1 under reset
        #(1.0) check(1'b0, "reset priority over CLK edge");
        #(PER/2 - 1.0) CLK = 1'b0;
        #(PER/4) RESET_B = 1'b1;                     // release in the low phase
        #(0.1) check(1'b0, "after release, before the next edge");
        #(PER/4 - 0.1);
        cycle(1'b1);
        check(1'b1, "normal capture after release");

        // ---- asynchronous assert while the clock is stopped (low, then high) ------
        #(3*PER) RESET_B = 1'b0;
        #(0.5) check(1'b0, "async reset, clock stopped low");
        #(2*PER) RESET_B = 1'b1;
        #(2*PER) check(1'b0, "stays 0 after release, clock stopped");
        cycle(1'b1);
        #(PER/4) CLK = 1'b1;
        #(3*PER) RESET_B = 1'b0;
        #(0.5) check(1'b0, "async reset, clock stopped high");
        #(2*PER) RESET_B = 1'b1;
        #(2*PER) check(1'b0, "stays 0 after release (CLK high)");
        CLK = 1'b0;
        #(PER/4);
        cycle(1'b1);
        check(1'b1, "capture after stopped-clock resets");

        // ---- a timing violation while RESET_B is low leaves Q = 0 -----------------
        RESET_B = 1'b0;
        #(PER/2 - 0.02) D = 1'b0;
        #(0.02) CLK = 1'b1;                          // setup would be violated
        #(1.0) check(1'b0, "no X under reset");
        #(PER/2 - 1.0) CLK = 1'b0;
        #(PER/4) RESET_B = 1'b1;
        #(PER/4);
        cycle(1'b1);

        // ---- recovery violation: RESET_B rises 50 ps before the edge -> X -----------
        #(PER/4) RESET_B = 1'b0;
        #(PER/4 - 0.05) RESET_B = 1'b1;
        #(0.05) CLK = 1'b1;
        #(1.0) check(1'bx, "recovery violation");
        #(PER/2 - 1.0) CLK = 1'b0;
        cycle(1'b1);
        check(1'b1, "after recovery violation");
        // legal recovery (1 ns) -> no X
        #(PER/4) RESET_B = 1'b0;
        #(PER/4 - 1.0) RESET_B = 1'b1;
        #(1.0) CLK = 1'b1;
        #(1.0) check(1'b1, "legal recovery 1 ns");
        #(PER/2 - 1.0) CLK = 1'b0;

        // ---- removal violation: RESET_B rises 20 ps after the edge -> X -------------
        #(PER/4) RESET_B = 1'b0;
        #(PER/4) CLK = 1'b1;
        #(0.02) RESET_B = 1'b1;
        #(1.0) check(1'bx, "removal violation");
        #(PER/2 - 1.02) CLK = 1'b0;
        cycle(1'b0);
        check(1'b0, "after removal violation");

        // ---- too-short RESET_B low pulse (50 ps) -> X ---------------------------------
        cycle(1'b1);
        #(PER/4) RESET_B = 1'b0;
        #(0.05) RESET_B = 1'b1;
        #(0.5) check(1'bx, "short RESET_B pulse");
        #(PER/4 - 0.55);
        cycle(1'b1);
        check(1'b1, "after short RESET_B pulse");

        // ---- setup / hold / pulse-width violations with RESET_B high -> X -----------
        #(PER/2 - 0.02) D = 1'b0;
        #(0.02) CLK = 1'b1;
        #(1.0) check(1'bx, "setup violation");
        #(PER/2 - 1.0) CLK = 1'b0;
        cycle(1'b1);
        #(PER/2) CLK = 1'b1;
        #(0.01) D = 1'b0;
        #(1.0) check(1'bx, "hold violation");
        #(PER/2 - 1.01) CLK = 1'b0;
        cycle(1'b0);
        #(PER/4) D = 1'b1;
        #(PER/4) CLK = 1'b1;
        #(0.05) CLK = 1'b0;
        #(1.0) check(1'bx, "short CLK high pulse");
        cycle(1'b0);
        check(1'b0, "after short CLK pulse");
        // a violation clears on reset
        #(PER/2 - 0.02) D = 1'b1;
        #(0.02) CLK = 1'b1;
        #(1.0) check(1'bx, "setup violation (2)");
        RESET_B = 1'b0;
        #(0.5) check(1'b0, "reset clears X");
        #(PER/2 - 1.5) CLK = 1'b0;
        #(PER/4) RESET_B = 1'b1;
        #(PER/4);

        // ---- RESET_B = X: Q = X unless 0 -------------------------------------------
        cycle(1'b1);
        #(PER/4) RESET_B = 1'bx;
        #(0.5) check(1'bx, "RESET_B X with Q = 1");
        RESET_B = 1'b0; #(PER/2) check(1'b0, "RESET_B back to 0");
        RESET_B = 1'bx; #(0.5) check(1'b0, "RESET_B X with Q = 0");
        #(PER/2) RESET_B = 1'b1;
        #(PER/4);
        cycle(1'b1);

`ifdef USE_POWER_PINS
        // ---- power: VPWR low -> X, restored -> state again ----------------------
        cycle(1'b1);
        vpwr_r = 1'b0; #1 check(1'bx, "VPWR off");
        vpwr_r = 1'b1; #1 check(1'b1, "VPWR restored");
`endif

        if (errors == 0) begin
            $display("PASS tb_%0s (%0d random cycles, %0d Q rises, %0d Q falls, %0d resets)",
                     `RASTEL_DUT_STR, NRAND, rises, falls, resets);
            $finish;
        end else
            $fatal(1, "FAIL tb_%0s: %0d errors", `RASTEL_DUT_STR, errors);
    end
endmodule
