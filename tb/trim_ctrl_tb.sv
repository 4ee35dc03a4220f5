// =============================================================================
// trim_ctrl_tb.sv   Self-checking controller bench with a comparator stand-in
// =============================================================================

`timescale 1ns / 1ps

module trim_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [3:0] bank_code = 4'd0;
    logic [3:0] bank, kept;
    logic       done, wide, empty;

    int failures = 0;
    int unknowns = 0;
    int seed = 7;

    trim_ctrl dut (.*);

    always #25 clk = ~clk;

    // ---------------------------------------------------------------------------
    // Comparator stand-in
    // ---------------------------------------------------------------------------

    // The decision at an edge belongs to the bank code held before that edge,
    // as the latch samples vdet while the new code is still being buffered.
    logic [15:0] beats;
    int          error_phase;
    logic [3:0]  held_code;
    int          held_cycles;

    always @(posedge clk) begin
        logic [3:0] sampled;
        logic       wrong;
        sampled = bank;
        if (sampled != held_code) begin
            held_code   = sampled;
            held_cycles = 0;
        end else begin
            held_cycles++;
        end
        wrong = 1'b0;
        if (held_cycles < 2)
            wrong = $urandom(seed) % 2;
        else if (held_cycles - 2 == error_phase)
            wrong = 1'b1;
        #3 cmp = beats[sampled] ^ wrong;
    end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    task automatic check(input string name, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s: bank=%0d kept=%0d done=%b wide=%b empty=%b",
                     name, bank, kept, done, wide, empty);
        end
    endtask

    task automatic sweep(input logic [15:0] pattern, input int noisy_phase);
        beats       = pattern;
        error_phase = noisy_phase;
        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        wait (done === 1'b0);
        wait (done === 1'b1);
        repeat (2) @(negedge clk);
    endtask

    task automatic expect_kept(input string name, input logic [15:0] pattern,
                               input int noisy_phase, input logic [3:0] code);
        sweep(pattern, noisy_phase);
        check({name, " kept"}, kept == code);
        check({name, " flags"}, done && !wide && !empty);
        check({name, " bank"}, bank == code);
    endtask

    initial begin
        held_code   = 4'd0;
        held_cycles = 0;
        beats       = '0;
        error_phase = -1;

        // Reset: every output known
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        if ((^{bank, kept, done, wide, empty}) === 1'bx) begin unknowns++; $display("unknown: %b %b %b %b %b", bank, kept, done, wide, empty); end
        check("reset idle", !done && !wide && !empty && bank == bank_code);

        // Normal mode follows the fused code
        bank_code = 4'd11;
        @(negedge clk);
        check("normal mode", bank == 4'd11);

        // Test mode
        test_en   = 1'b1;
        bank_code = 4'd0;
        repeat (3) @(negedge clk);

        expect_kept("run 6..8", 16'b0000_0001_1100_0000, -1, 4'd7);
        expect_kept("run 13..15", 16'b1110_0000_0000_0000, -1, 4'd14);
        expect_kept("run 0", 16'b0000_0000_0000_0001, -1, 4'd0);
        expect_kept("run 5..6 even", 16'b0000_0000_0110_0000, -1, 4'd5);
        expect_kept("first of equal runs", 16'b0000_1110_0000_0111, -1, 4'd1);
        expect_kept("longest run wins", 16'b0001_1100_0000_0011, -1, 4'd11);
        expect_kept("one wrong strobe a code", 16'b0000_0011_1000_0000, 1, 4'd8);
        expect_kept("wrong first strobe", 16'b0000_0011_1000_0000, 0, 4'd8);
        expect_kept("wrong last strobe", 16'b0000_0011_1000_0000, 2, 4'd8);

        sweep(16'b0000_0011_1111_0000, -1);
        check("wide flag", done && wide && !empty);
        check("wide keeps bank_code", bank == bank_code);

        sweep(16'b0000_0000_0000_0000, -1);
        check("empty flag", done && empty && !wide);
        check("empty keeps bank_code", bank == bank_code);
        check("empty kept", kept == 4'd0);

        // Leaving test mode hands the bank back
        expect_kept("run 2..4", 16'b0000_0000_0001_1100, -1, 4'd3);
        test_en   = 1'b0;
        bank_code = 4'd9;
        repeat (3) @(negedge clk);
        check("test mode off", bank == 4'd9 && !done);

        // Reset in the middle of a sweep
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        beats = 16'h00f0;
        start = 1'b1;
        repeat (30) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        if ((^{bank, kept, done, wide, empty}) === 1'bx) begin unknowns++; $display("unknown: %b %b %b %b %b", bank, kept, done, wide, empty); end
        check("reset mid-sweep", !done && bank == bank_code);
        start = 1'b0;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

    initial begin
        #2ms;
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
