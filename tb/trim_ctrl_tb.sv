// =============================================================================
// trim_ctrl_tb.sv   Self-checking controller bench with a comparator stand-in
// =============================================================================

`timescale 1ns / 1ps

module trim_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       pd = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic [3:0] bank_code = 4'd0;
    logic [3:0] bank, kept;
    logic       done, wide, empty;

    int failures = 0;
    int unknowns = 0;
    int seed = 7;
    bit trace = $test$plusargs("trace");

    trim_ctrl dut (.*);

    // The tester may stop the clock, so it runs only while clock_run is high
    logic clock_run = 1'b1;

    always #25 clk = clock_run ? ~clk : clk;

    // Unknown outputs at any time after the first reset
    logic watching = 1'b0;

    always @(negedge clk or bank or kept or done or wide or empty) begin
        #1;
        if (watching && (^{bank, kept, done, wide, empty}) === 1'bx) begin
            unknowns++;
            $display("unknown at %0t: %b %b %b %b %b", $time, bank, kept, done, wide, empty);
        end
    end

    // ---------------------------------------------------------------------------
    // Comparator stand-in
    // ---------------------------------------------------------------------------

    // The decision at an edge belongs to the bank code held before that edge,
    // as the latch samples vdet while the new code is still being buffered.
    logic [15:0] beats;
    logic        toggling = 1'b0;
    logic        toggle = 1'b0;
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
        toggle = ~toggle;
        #3 cmp = toggling ? toggle : beats[sampled] ^ wrong;
    end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    task automatic check(input string name, input logic condition);
        if (trace) $display("%0t %s", $time, name);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s: bank=%0d kept=%0d done=%b wide=%b empty=%b",
                     name, bank, kept, done, wide, empty);
        end
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic sweep(input logic [15:0] pattern, input int noisy_phase);
        beats       = pattern;
        error_phase = noisy_phase;
        pulse_start();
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

    // No flag and the bank on bank_code, checked every nanosecond
    task automatic fused_only(input string name, input int cycles);
        bit clean = 1'b1;
        repeat (cycles * 50) begin
            #1;
            if (clean && (done || wide || empty || bank != bank_code)) begin
                check(name, 1'b0);
                clean = 1'b0;
            end
        end
    endtask

    // At the falling edge before rising edge count of code 15, edge 0 being
    // the one that shows code 15
    task automatic last_code_edge(input int count);
        wait (dut.sweeping && dut.code == 4'd15);
        repeat (count) @(negedge clk);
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

        watching = 1'b1;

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
        check("wide kept", kept == 4'd6);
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

        // Back-to-back sweeps
        test_en   = 1'b1;
        bank_code = 4'd0;
        repeat (3) @(negedge clk);
        expect_kept("first of two sweeps", 16'b0000_0000_0111_0000, -1, 4'd5);
        expect_kept("second of two sweeps", 16'b0000_1110_0000_0000, -1, 4'd10);

        // A comparator that toggles on every strobe gives the same vote at
        // every code, so the sweep must end wide or empty and keep bank_code
        toggling = 1'b1;
        sweep(16'h0000, -1);
        toggling = 1'b0;
        check("toggling stream flags", done && (wide ^ empty));
        check("toggling stream bank", bank == bank_code);

        // A start during a sweep is ignored
        beats = 16'b0000_0001_1100_0000;
        error_phase = -1;
        pulse_start();
        repeat (40) @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        wait (done === 1'b1);
        repeat (2) @(negedge clk);
        check("start during a sweep", kept == 4'd7 && done && !wide && !empty);

        // A start while the last votes drain is ignored
        beats = 16'b0011_1000_0000_0000;
        pulse_start();
        wait (dut.drain != 0);
        pulse_start();
        wait (done === 1'b1);
        repeat (120) @(negedge clk);
        check("start during the drain", kept == 4'd12 && done && bank == 4'd12);

        // A start shorter than a clock, between two edges, is not seen
        @(posedge clk) #5 start = 1'b1;
        #10 start = 1'b0;
        repeat (10) @(negedge clk);
        check("short start", done && bank == 4'd12);

        // A start while test_en is low does nothing once test_en rises
        test_en = 1'b0;
        bank_code = 4'd6;
        repeat (3) @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        test_en = 1'b1;
        repeat (20) @(negedge clk);
        check("start with test_en low", !done && bank == 4'd6);
        bank_code = 4'd0;

        // The bank returns to bank_code as test_en falls, clock running or not
        expect_kept("run 6..8 before test_en falls", 16'b0000_0001_1100_0000, -1, 4'd7);
        bank_code = 4'd9;
        @(posedge clk) #5 test_en = 1'b0;
        #1 check("bank_code at once", bank == 4'd9 && !done);
        @(negedge clk) check("bank_code before the next edge", bank == 4'd9);
        test_en = 1'b1;
        bank_code = 4'd0;
        expect_kept("run 6..8 before the clock stops", 16'b0000_0001_1100_0000, -1, 4'd7);
        bank_code = 4'd9;
        @(negedge clk) clock_run = 1'b0;
        #100 test_en = 1'b0;
        #100 check("bank_code with the clock stopped", bank == 4'd9 && !done);
        clock_run = 1'b1;
        repeat (3) @(negedge clk);
        test_en = 1'b1;
        bank_code = 4'd0;
        repeat (3) @(negedge clk);

        // A test_en drop of one clock in the last code aborts without done,
        // whichever of its six cycles it falls in
        beats = 16'b1110_0000_0000_0000;
        for (int drop = 0; drop < 6; drop++) begin
            pulse_start();
            wait (dut.code == 4'd15 && dut.phase == 3'(drop));
            @(negedge clk) test_en = 1'b0;
            @(negedge clk) test_en = 1'b1;
            repeat (30) @(negedge clk);
            check($sformatf("aborted sweep raises no done, drop in cycle %0d", drop),
                  !done && bank == bank_code);
            repeat (3) @(negedge clk);
        end
        expect_kept("run 13..15 after an abort", 16'b1110_0000_0000_0000, -1, 4'd14);

        // Bank on the synchronised test_en: one clock of test_en low, mid-sweep
        // and across each edge from code 15 to just after done (edge 9). The
        // bank and the flags stay off from the drop on, and an abort keeps kept.
        bank_code = 4'd9;
        expect_kept("run 6..8 before the drops", 16'b0000_0001_1100_0000, -1, 4'd7);
        beats = 16'b1110_0000_0000_0000;
        for (int drop = 0; drop <= 11; drop++) begin
            string name;
            logic  finished;
            name = $sformatf("one clock of test_en low across edge %0d of code 15", drop);
            if (drop == 0)
                name = "one clock of test_en low at code 8";
            pulse_start();
            if (drop == 0) begin
                wait (dut.sweeping && dut.code == 4'd8);
                @(negedge clk);
            end else begin
                last_code_edge(drop);
            end
            finished = done;
            test_en  = 1'b0;
            fork
                @(negedge clk) test_en = 1'b1;
                fused_only(name, 120);
            join
            check({name, ", done only after edge 9"}, finished == (drop >= 10));
            check({name, ", kept"}, kept == (drop >= 10 ? 4'd14 : 4'd7));
        end

        // Start in the last clocks before done: rising across edge 7 of code 15
        // it meets the drain and is lost, across edges 8 and 9 it starts a new
        // sweep after one or two clocks of done
        for (int rise = 7; rise <= 9; rise++) begin
            string name;
            int    done_cycles;
            name = $sformatf("start across edge %0d of code 15", rise);
            expect_kept({name, ", sweep before"}, 16'b0000_0001_1100_0000, -1, 4'd7);
            pulse_start();
            last_code_edge(rise);
            start       = 1'b1;
            done_cycles = 0;
            for (int cycle = 0; cycle < 6; cycle++) begin
                @(negedge clk);
                if (cycle == 3)
                    start = 1'b0;
                if (done) begin
                    done_cycles++;
                    beats = 16'b0011_1000_0000_0000;
                    check({name, ", result with done"}, kept == 4'd7 && bank == 4'd7);
                end
            end
            if (rise == 7) begin
                repeat (20) @(negedge clk);
                check({name, ", lost"}, done && kept == 4'd7 && !dut.sweeping);
            end else begin
                check({name, ", done cycles"}, done_cycles == rise - 7);
                check({name, ", new sweep"}, dut.sweeping && !done && kept == 4'd7);
                wait (done === 1'b1);
                repeat (2) @(negedge clk);
                check({name, ", new result"}, kept == 4'd12 && bank == 4'd12 && !wide && !empty);
            end
        end

        // Bank in each cycle from code 15 to done: six of code 15, three of
        // bank_code, then kept
        beats = 16'b0000_0001_1100_0000;
        pulse_start();
        last_code_edge(0);
        for (int cycle = 1; cycle <= 11; cycle++) begin
            @(negedge clk);
            check($sformatf("bank in cycle %0d of code 15", cycle),
                  bank == (cycle <= 6 ? 4'd15 : cycle <= 9 ? bank_code : 4'd7) && done == (cycle >= 10));
        end

        // done and the flags stay two cycles past the edge that first sees start
        sweep(16'b0000_0011_1111_0000, -1);
        check("wide before a new start", done && wide && kept == 4'd6);
        start = 1'b1;
        @(negedge clk) check("flags one cycle after start", done && wide && bank == bank_code);
        @(negedge clk) check("flags two cycles after start", done && wide && bank == bank_code);
        @(negedge clk) check("flags cleared three cycles after start", !done && !wide && bank == 4'd0);
        start = 1'b0;
        wait (done === 1'b1);
        repeat (2) @(negedge clk);
        bank_code = 4'd0;

        // Runs of one code
        expect_kept("run of one, code 15", 16'b1000_0000_0000_0000, -1, 4'd15);
        expect_kept("run of one, code 9", 16'b0000_0010_0000_0000, -1, 4'd9);
        expect_kept("run of one with a wrong strobe", 16'b0000_0010_0000_0000, 1, 4'd9);
        expect_kept("first of equal runs of one", 16'b0100_0000_0001_0000, -1, 4'd4);

        // pd rising mid-sweep aborts without done
        beats       = 16'b0000_0001_1100_0000;
        error_phase = -1;
        bank_code   = 4'd9;
        pulse_start();
        wait (dut.sweeping && dut.code == 4'd8);
        @(posedge clk) #5 check("pd mid-sweep, bank on the sweep", bank == 4'd8);
        pd = 1'b1;
        #1 check("pd mid-sweep, bank_code at once", bank == 4'd9 && !done);
        repeat (30) @(negedge clk);
        check("pd mid-sweep, sweep stopped", !done && bank == 4'd9 && !dut.sweeping);
        pd = 1'b0;
        repeat (120) @(negedge clk);
        check("pd mid-sweep, no done after pd falls", !done && bank == 4'd9);

        // pd rising mid-sweep with the clock stopped
        pulse_start();
        wait (dut.sweeping && dut.code == 4'd8);
        @(negedge clk) clock_run = 1'b0;
        #100 check("pd with the clock stopped, bank on the sweep", bank == 4'd8);
        pd = 1'b1;
        #1 check("pd with the clock stopped, bank_code at once", bank == 4'd9 && !done);
        #100 check("pd with the clock stopped, bank_code held", bank == 4'd9 && !done);
        clock_run = 1'b1;
        repeat (30) @(negedge clk);
        check("pd with the clock stopped, sweep stopped", !done && !dut.sweeping);
        pd = 1'b0;
        repeat (120) @(negedge clk);
        check("pd with the clock stopped, no done after pd falls", !done && bank == 4'd9);

        // A pd pulse between two rising edges ends the sweep
        pulse_start();
        wait (dut.sweeping && dut.code == 4'd7);
        @(posedge clk) #10 pd = 1'b1;
        #20 pd = 1'b0;
        repeat (120) @(negedge clk);
        check("pd pulse between edges, no done", !done && bank == 4'd9 && !dut.sweeping);

        // A pd pulse while the clock is stopped ends the sweep
        pulse_start();
        wait (dut.sweeping && dut.code == 4'd7);
        @(negedge clk) clock_run = 1'b0;
        #100 pd = 1'b1;
        #1000 pd = 1'b0;
        #100 clock_run = 1'b1;
        repeat (120) @(negedge clk);
        check("pd pulse with the clock stopped, no done", !done && bank == 4'd9 && !dut.sweeping);

        // A start while pd is high does nothing, and one after pd falls sweeps
        pd = 1'b1;
        repeat (3) @(negedge clk);
        pulse_start();
        repeat (20) @(negedge clk);
        check("start with pd high", !done && bank == 4'd9 && !dut.sweeping);
        pd = 1'b0;
        repeat (3) @(negedge clk);
        expect_kept("run 6..8 after pd falls", 16'b0000_0001_1100_0000, -1, 4'd7);

        // pd rising after done drops the flags and hands the bank back
        @(posedge clk) #5 pd = 1'b1;
        #1 check("pd after a trim", bank == 4'd9 && !done && !wide && !empty);
        repeat (3) @(negedge clk);
        pd = 1'b0;
        repeat (3) @(negedge clk);
        check("pd after a trim, flags stay low", bank == 4'd9 && !done);
        sweep(16'b0000_0011_1111_0000, -1);
        check("wide before pd", done && wide);
        @(posedge clk) #5 pd = 1'b1;
        #1 check("pd after a wide sweep", bank == 4'd9 && !done && !wide && !empty);
        repeat (3) @(negedge clk);
        pd = 1'b0;
        repeat (3) @(negedge clk);
        sweep(16'h0000, -1);
        check("empty before pd", done && empty);
        @(posedge clk) #5 pd = 1'b1;
        #1 check("pd after an empty sweep", bank == 4'd9 && !done && !wide && !empty);
        repeat (3) @(negedge clk);
        pd = 1'b0;

        // pd with test_en low changes nothing
        test_en   = 1'b0;
        bank_code = 4'd5;
        repeat (3) @(negedge clk);
        pd = 1'b1;
        #1 check("pd in normal mode", bank == 4'd5 && !done && !wide && !empty);
        bank_code = 4'd12;
        #1 check("pd in normal mode, bank_code followed", bank == 4'd12);
        repeat (3) @(negedge clk);
        pd = 1'b0;
        #1 check("pd falling in normal mode", bank == 4'd12 && !done);
        repeat (3) @(negedge clk);
        test_en   = 1'b1;
        bank_code = 4'd0;
        repeat (3) @(negedge clk);

        // Start held high while reset ends starts nothing
        bank_code = 4'd9;
        rst_n = 1'b0;
        start = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        check("start held through reset", !done && bank == 4'd9 && !dut.sweeping);
        start = 1'b0;
        repeat (3) @(negedge clk);

        // A start rising before the first edge after reset is taken as held
        // through it, and one a clock later sweeps
        beats = 16'b0000_0001_1100_0000;
        error_phase = -1;
        for (int delay = 0; delay <= 1; delay++) begin
            rst_n = 1'b0;
            repeat (2) @(negedge clk);
            @(posedge clk) #5 rst_n = 1'b1;
            repeat (delay) @(posedge clk);
            #20 start = 1'b1;
            repeat (8) @(negedge clk);
            start = 1'b0;
            if (delay == 0) begin
                repeat (120) @(negedge clk);
                check("start in the first clock after reset", !done && !dut.sweeping && bank == 4'd9);
            end else begin
                wait (done === 1'b1);
                repeat (2) @(negedge clk);
                check("start in the second clock after reset", done && kept == 4'd7 && bank == 4'd7);
            end
        end
        bank_code = 4'd0;

        // Reset in the middle of a sweep
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        beats = 16'h00f0;
        start = 1'b1;
        repeat (30) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        if ((^{bank, kept, done, wide, empty}) === 1'bx) begin unknowns++; $display("unknown: %b %b %b %b %b", bank, kept, done, wide, empty); end
        check("reset mid-sweep", !done && bank == bank_code && kept == 4'd0);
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
