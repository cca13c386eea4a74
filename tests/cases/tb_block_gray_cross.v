// tb_block_gray_cross -- gate-level test of the routed block rastel_gray_cross
// (flow/block/gatesim.sh: Icarus, 6_final.v + Rastel models + kit hd models,
// -DFUNCTIONAL -DUNIT_DELAY=).
// Clocks at an unrelated ratio: wclk 13.0 ns, rclk 7.3 ns, phases chosen so that
// no edge of one ever coincides with an edge of the other (offsets 1.0 / 0.37 ns,
// half periods 6.5 / 3.65 ns: the edge spacing is never a multiple of 0.1 ns apart).
// The write side counts NWRITES writes (winc from an LFSR, about 3 in 4 cycles);
// every write pointer value is queued. The read side samples the synchronised
// Gray pointer rwgray once per read clock and checks that
//   - at most one bit changes from one read clock to the next,
//   - each new value, converted to binary, is the next queued write pointer,
//     so every value is seen, in order, none skipped, none invented;
//   - rwptr (registered binary) is the previous sample converted;
//   - rptr advances by at most one per read clock and never passes rwptr;
//   - at the end: every write seen, rwptr == rptr == wptr and rempty == 1.
// Prints "PASS tb_block_gray_cross: ..." or "FAIL ..." lines; exits via $finish.
`timescale 1ns/1ps
`default_nettype none
module tb_block_gray_cross;
    localparam W = 4;
    localparam NWRITES = 400;
    reg wclk = 1'b0, rclk = 1'b0;
    reg wrst_in_n = 1'b0, rrst_in_n = 1'b0, winc = 1'b0, rinc = 1'b0;
    wire [W-1:0] wptr, rwgray, rwptr, rptr;
    wire rempty, rextra;

    rastel_gray_cross dut (
        .wclk(wclk), .wrst_in_n(wrst_in_n), .winc(winc), .wptr(wptr),
        .rclk(rclk), .rrst_in_n(rrst_in_n), .rinc(rinc),
        .rwgray(rwgray), .rwptr(rwptr), .rptr(rptr), .rempty(rempty), .rextra(rextra));

    initial begin #1.0;  forever #6.5  wclk = ~wclk; end
    initial begin #0.37; forever #3.65 rclk = ~rclk; end

    function [W-1:0] g2b(input [W-1:0] g);
        integer k;
        begin
            g2b[W-1] = g[W-1];
            for (k = W - 2; k >= 0; k = k - 1) g2b[k] = g2b[k+1] ^ g[k];
        end
    endfunction

    // number of ones (written out: $countones gave wrong counts in Icarus 13 here)
    function integer ones(input [W-1:0] v);
        integer k;
        begin
            ones = 0;
            for (k = 0; k < W; k = k + 1) ones = ones + (v[k] === 1'b1);
        end
    endfunction

    integer errors = 0;
    task fail(input [8*80-1:0] what);
        begin
            errors = errors + 1;
            if (errors <= 10) $display("FAIL tb_block_gray_cross: %0s at %0t ps", what, $time);
        end
    endtask

    // ---- write side: queue every pointer value the write domain produces ----
    reg [W-1:0] expq [0:NWRITES+16];
    integer nw = 0, nr = 0;
    reg [W-1:0] wptr_prev;
    reg         wlive = 1'b0;
    reg [15:0]  lfsr = 16'hACE1;
    always @(negedge wclk) begin
        if (wlive) begin
            if (^wptr === 1'bx) fail("wptr is X");
            else if (wptr !== wptr_prev) begin
                if (wptr !== wptr_prev + 1'b1) fail("write pointer jumped");
                expq[nw] = wptr; nw = nw + 1;
                wptr_prev = wptr;
            end
        end
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        winc <= wlive && (nw < NWRITES) && (lfsr[1:0] != 2'b00);
    end

    // ---- read side ------------------------------------------------------------
    reg         rlive = 1'b0;
    reg [W-1:0] g_prev, rptr_prev, seen_bin;
    integer changes = 0, maxbits = 0, bits, samples = 0;
    always @(negedge rclk) begin
        if (rlive) begin
            samples = samples + 1;
            if (^{rwgray, rwptr, rptr, rempty} === 1'bx) fail("read side output is X");
            bits = ones(rwgray ^ g_prev);
            if (bits > maxbits) maxbits = bits;
            if (bits > 1) fail("more than one Gray bit changed in one read clock");
            if (rwptr !== g2b(g_prev)) fail("rwptr is not the previous Gray sample in binary");
            if (rwgray !== g_prev) begin
                changes = changes + 1;
                if (nr >= nw) fail("read side saw a value before it was written");
                else if (g2b(rwgray) !== expq[nr]) fail("read side value out of order");
                nr = nr + 1;
            end
            if (rptr !== rptr_prev && rptr !== rptr_prev + 1'b1) fail("rptr jumped");
            if (rptr !== rptr_prev && rptr_prev === rwptr) fail("rptr passed rwptr");
            g_prev = rwgray; rptr_prev = rptr;
        end
    end

    initial begin
        // both resets asserted with the clocks running, released at unrelated times
        #60.3  wrst_in_n = 1'b1;
        #17.9  rrst_in_n = 1'b1;
        // wait for the reset synchronisers and the crossing to settle
        repeat (6) @(negedge rclk);
        if (rwgray !== 0 || rwptr !== 0 || rptr !== 0 || rempty !== 1'b1) fail("read side not at zero after reset");
        @(negedge wclk);
        if (wptr !== 0) fail("write pointer not zero after reset");
        wptr_prev = 0;
        g_prev = rwgray; rptr_prev = rptr;
        wlive = 1'b1;
        @(negedge rclk);
        g_prev = rwgray; rptr_prev = rptr; rlive = 1'b1;
        rinc = 1'b1;
        wait (nw == NWRITES);
        repeat (10) @(negedge rclk);
        if (nr != nw) fail("not every written value reached the read side");
        if (rwptr !== wptr || rptr !== wptr) fail("pointers differ at the end");
        if (rempty !== 1'b1) fail("rempty not set at the end");
        if (maxbits != 1) fail("the Gray pointer never changed by exactly one bit");
        if (errors == 0)
            $display("PASS tb_block_gray_cross: %0d writes, %0d values seen in order over %0d read clocks, at most %0d bit per read clock, final pointer %0d",
                     nw, nr, samples, maxbits, wptr);
        else
            $display("FAIL tb_block_gray_cross: %0d errors", errors);
        $finish;
    end
    initial begin
        #200000;
        $display("FAIL tb_block_gray_cross: timeout (%0d writes, %0d seen)", nw, nr);
        $finish;
    end
endmodule
`default_nettype wire
