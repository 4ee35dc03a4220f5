// =============================================================================
// trim_model_tb.sv   Self-checking trim bench on the real-number model
// =============================================================================

`timescale 1ns / 1ps

module trim_model_tb;

    localparam int         CODES        = 16;
    localparam int         DWELL        = 6;
    localparam int         STROBES      = 3;
    localparam int         WIDE_RUN     = 3;
    localparam int         LATENCY      = 3;
    localparam int         SETTLE       = 2;
    localparam int         START_LIMIT  = 8;
    localparam int         DONE_LIMIT   = 8;
    localparam int         SWEEP_LIMIT  = 200;
    localparam int         HOLD_CYCLES  = 12;
    localparam int         QUIET_CYCLES = 120;
    localparam int         MAX_SWEEPS   = 48;
    localparam int         RUN_LIMIT    = 60000;
    localparam real        FIRST_LEVEL  = 0.0;
    localparam real        FIRST_STEP   = 0.05;
    localparam real        CLEAR_SIGMA  = 6.0;
    localparam real        NOISY_RMS    = 15.0e-3;
    localparam logic [3:0] HOME_CODE    = 4'd11;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       pd = 1'b0;
    logic       start = 1'b0;
    logic [3:0] bank_code = HOME_CODE;
    logic [3:0] bank, kept;
    logic       done, wide, empty;
    logic       cmp;
    real        level = 0.0;
    real        vdet;

    trim_ctrl controller (.*);

    foslar_model model (
        .bank   (bank),
        .enable (test_en),
        .pd     (pd),
        .strobe (clk),
        .level  (level),
        .vdet   (vdet),
        .cmp    (cmp)
    );

    // 20 MHz from the tester, which may stop it
    logic clock_run = 1'b1;

    always #25 clk = clock_run ? ~clk : clk;

    // A run that outlives its cycle budget ends without figures
    int cycles_run = 0;

    always @(posedge clk) begin
        cycles_run++;
        if (cycles_run > RUN_LIMIT) begin
            $display("FAIL watchdog: no end after %0d cycles", RUN_LIMIT);
            $finish;
        end
    end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    int    failures = 0;
    int    unknowns = 0;
    string case_name = "start-up";
    logic  watching = 1'b0;

    function automatic logic known();
        return (^{bank, kept, done, wide, empty}) !== 1'bx;
    endfunction

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic expect_known(input string when);
        if (!known()) begin
            unknowns++;
            $display("unknown output in %s %s: bank %b kept %b done %b wide %b empty %b",
                     case_name, when, bank, kept, done, wide, empty);
        end
    endtask

    // Unknown outputs at any time after the first reset
    always @(negedge clk or bank or kept or done or wide or empty or rst_n or test_en or pd) begin
        #1;
        if (watching)
            expect_known($sformatf("at %0t ps", $time));
    end

    // ---------------------------------------------------------------------------
    // Model readings
    // ---------------------------------------------------------------------------

    real typical_c_bank   [CODES];
    real typical_r_bank   [CODES];
    real typical_c_bank_g [CODES];
    real typical_c_bank_s [CODES];
    real typical_g_bank_g [CODES];
    real typical_g_bank_s [CODES];
    real typical_lg;
    real typical_noise;
    real typical_offset;
    int  high_code;
    int  low_code;

    function automatic real reading(int code);
        return model.detector_law(model.ld_amplitude(code));
    endfunction

    function automatic logic [CODES-1:0] reading_pattern();
        logic [CODES-1:0] pattern;
        for (int code = 0; code < CODES; code++)
            pattern[code] = reading(code) - level - model.cmp_offset > 0.0;
        return pattern;
    endfunction

    task automatic save_typical();
        for (int code = 0; code < CODES; code++) begin
            typical_c_bank[code]   = model.c_bank[code];
            typical_r_bank[code]   = model.r_bank[code];
            typical_c_bank_g[code] = model.c_bank_g[code];
            typical_c_bank_s[code] = model.c_bank_s[code];
            typical_g_bank_g[code] = model.g_bank_g[code];
            typical_g_bank_s[code] = model.g_bank_s[code];
        end
        typical_lg     = model.lg;
        typical_noise  = model.cmp_noise;
        typical_offset = model.cmp_offset;
        high_code = 0;
        low_code  = 0;
        for (int code = 1; code < CODES; code++) begin
            if (reading(code) > reading(high_code))
                high_code = code;
            if (reading(code) < reading(low_code))
                low_code = code;
        end
    endtask

    task automatic copy_code(input int code, input int source);
        model.c_bank[code]   = typical_c_bank[source];
        model.r_bank[code]   = typical_r_bank[source];
        model.c_bank_g[code] = typical_c_bank_g[source];
        model.c_bank_s[code] = typical_c_bank_s[source];
        model.g_bank_g[code] = typical_g_bank_g[source];
        model.g_bank_s[code] = typical_g_bank_s[source];
    endtask

    // Typical parameters with a quiet comparator
    task automatic restore_typical(input real noise);
        for (int code = 0; code < CODES; code++)
            copy_code(code, code);
        model.lg         = typical_lg;
        model.cmp_offset = typical_offset;
        model.cmp_noise  = noise;
    endtask

    // Give each code the bank of the typical peak or of the typical trough,
    // and set the level halfway between their readings
    task automatic shape(input logic [CODES-1:0] pattern);
        restore_typical(0.0);
        level = 0.5 * (reading(high_code) + reading(low_code)) - model.cmp_offset;
        for (int code = 0; code < CODES; code++)
            copy_code(code, pattern[code] ? high_code : low_code);
    endtask

    // Level halfway between the readings ranked count and count + 1
    task automatic level_below(input int count);
        real ranked [CODES];
        real swap;
        for (int code = 0; code < CODES; code++)
            ranked[code] = reading(code);
        for (int pass = 0; pass < CODES - 1; pass++)
            for (int code = 0; code < CODES - 1 - pass; code++)
                if (ranked[code] < ranked[code + 1]) begin
                    swap               = ranked[code];
                    ranked[code]       = ranked[code + 1];
                    ranked[code + 1]   = swap;
                end
        level = 0.5 * (ranked[count - 1] + ranked[count]) - model.cmp_offset;
    endtask

    // Worst S11 over 2.40 to 2.48 GHz in 10 MHz steps
    function automatic real worst_s11(int code);
        real worst = -1.0e9;
        for (int point = 0; point <= 8; point++) begin
            real value = model.s11_db(code, 2.40e9 + point * 10.0e6);
            if (value > worst)
                worst = value;
        end
        return worst;
    endfunction

    // Lowest worst S11, the lower code on a tie
    function automatic int best_s11_code();
        int best = 0;
        for (int code = 1; code < CODES; code++)
            if (worst_s11(code) < worst_s11(best))
                best = code;
        return best;
    endfunction

    // ---------------------------------------------------------------------------
    // Expected result
    // ---------------------------------------------------------------------------

    task automatic longest_run(input logic [CODES-1:0] beats, output int first, output int length);
        int run_first;
        int run_length;
        first      = 0;
        length     = 0;
        run_first  = 0;
        run_length = 0;
        for (int code = 0; code < CODES; code++) begin
            if (beats[code]) begin
                if (run_length == 0)
                    run_first = code;
                run_length++;
                if (run_length > length) begin
                    length = run_length;
                    first  = run_first;
                end
            end else begin
                run_length = 0;
            end
        end
    endtask

    task automatic result_of(input logic [CODES-1:0] beats, output logic [3:0] result_kept,
                             output logic result_wide, output logic result_empty);
        int first;
        int length;
        longest_run(beats, first, length);
        result_empty = length == 0;
        result_wide  = length > WIDE_RUN;
        result_kept  = result_empty ? 4'd0 : 4'(first + (length - 1) / 2);
    endtask

    // ---------------------------------------------------------------------------
    // Strobe recorder
    // ---------------------------------------------------------------------------

    // Each model decision is kept with the bank it was taken on and the
    // number of edges that bank had been held. A decision reaches the vote
    // LATENCY edges later, through the two synchronisers.
    int         edges = 0;
    logic [3:0] edge_bank [8];
    int         edge_age  [8];
    logic       edge_cmp  [8];
    int         age = 0;

    logic recording = 1'b0;
    int   strobes  [CODES];
    int   ones     [CODES];
    int   verdicts [CODES];
    logic verdict  [CODES];
    int   misplaced;

    task automatic clear_records();
        for (int code = 0; code < CODES; code++) begin
            strobes[code]  = 0;
            ones[code]     = 0;
            verdicts[code] = 0;
            verdict[code]  = 1'bx;
        end
        misplaced = 0;
    endtask

    always @(posedge clk) begin
        int         slot;
        int         code;
        logic [3:0] held;
        held = bank;
        if (recording && controller.strobe === 1'b1) begin
            code = controller.strobe_code;
            strobes[code]++;
            ones[code] += controller.decision;
            slot = (edges - LATENCY) % 8;
            if (edges < LATENCY || edge_bank[slot] !== controller.strobe_code ||
                edge_age[slot] <= SETTLE || edge_cmp[slot] !== controller.decision)
                misplaced++;
            if (controller.last_strobe === 1'b1) begin
                verdicts[code]++;
                verdict[code] = controller.beat;
            end
        end
        slot = edges % 8;
        age  = (edges > 0 && held === edge_bank[(edges - 1) % 8]) ? age + 1 : 1;
        edges++;
        edge_bank[slot] = held;
        edge_age[slot]  = age;
        #3 edge_cmp[slot] = cmp;
    end

    // ---------------------------------------------------------------------------
    // Sweeps
    // ---------------------------------------------------------------------------

    // Leave test mode briefly, so the bank returns to bank_code and the model
    // computes its reading again
    task automatic refresh();
        @(negedge clk) test_en = 1'b0;
        repeat (3) @(negedge clk);
        test_en = 1'b1;
        repeat (3) @(negedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_bank(input logic [3:0] code, input int limit);
        bit found = 1'b0;
        for (int cycle = 0; cycle < limit && !found; cycle++) begin
            @(negedge clk);
            found = bank === code;
        end
        check(found, $sformatf("bank never reached code %0d in %0d cycles", code, limit));
    endtask

    // No done and the bank on bank_code, cycle after cycle
    task automatic quiet(input int cycles, input string what);
        bit clean = 1'b1;
        for (int cycle = 0; cycle < cycles && clean; cycle++) begin
            @(negedge clk);
            if (done !== 1'b0 || bank !== bank_code) begin
                check(1'b0, $sformatf("%s, done %b and bank %0d after %0d cycles",
                                      what, done, bank, cycle + 1));
                clean = 1'b0;
            end
        end
    endtask

    // Outputs as reset leaves them
    task automatic expect_idle(input string when);
        expect_known(when);
        check(!done && !wide && !empty && kept === 4'd0 && bank === bank_code,
              $sformatf("%s, bank %0d kept %0d done %b wide %b empty %b",
                        when, bank, kept, done, wide, empty));
    endtask

    // The controller's verdicts against the majority of the decisions it
    // counted, and the result against the longest run of those verdicts
    task automatic evaluate(input logic finished);
        logic [CODES-1:0] beats;
        logic [3:0]       result_kept;
        logic             result_wide;
        logic             result_empty;
        logic [3:0]       result_bank;
        logic             majority;
        real              margin;
        real              clear;

        // A decision this far from the level cannot be turned by the noise
        clear = CLEAR_SIGMA * model.cmp_noise;
        if (clear < 1.0e-9)
            clear = 1.0e-9;

        for (int code = 0; code < CODES; code++) begin
            majority    = 2 * ones[code] > strobes[code];
            beats[code] = majority;
            check(strobes[code] == STROBES,
                  $sformatf("%0d strobes counted at code %0d", strobes[code], code));
            check(verdicts[code] == 1 && verdict[code] === majority,
                  $sformatf("code %0d voted %b on %0d of %0d strobes beating",
                            code, verdict[code], ones[code], strobes[code]));
            margin = reading(code) - level - model.cmp_offset;
            check(!(margin > clear && !majority) && !(margin < -clear && majority),
                  $sformatf("code %0d decided %b at %.3f mV from the level",
                            code, majority, margin * 1.0e3));
        end
        check(misplaced == 0,
              $sformatf("%0d strobes counted a decision not taken on their settled code",
                        misplaced));

        result_of(beats, result_kept, result_wide, result_empty);
        result_bank = (result_wide || result_empty) ? bank_code : result_kept;
        if (finished) begin
            check(wide === result_wide && empty === result_empty,
                  $sformatf("wide %b empty %b on codes %b, expected %b %b",
                            wide, empty, beats, result_wide, result_empty));
            check(kept === result_kept,
                  $sformatf("kept %0d on codes %b, expected %0d", kept, beats, result_kept));
            check(bank === result_bank,
                  $sformatf("bank %0d after the sweep, expected %0d", bank, result_bank));
        end
    endtask

    // One sweep from a start pulse of three cycles, followed code by code.
    // start is pulsed again restart cycles after the first pulse (never if
    // negative), and again as the last code ends if again_in_drain is set.
    task automatic sweep(input int restart, input bit again_in_drain, output logic finished);
        int         state;
        int         code;
        int         held;
        int         waited;
        int         limit;
        int         start_off;
        logic [3:0] previous;
        logic [3:0] final_bank;
        logic [3:0] final_kept;
        logic [2:0] final_flags;
        bit         order_clean;
        bit         flags_clean;
        bit         hold_clean;

        // The reading at code 0 is computed again only on a bank change
        if (bank === 4'd0)
            refresh();

        clear_records();
        recording   = 1'b1;
        state       = 0;
        code        = 0;
        held        = 0;
        waited      = 0;
        limit       = DONE_LIMIT;
        order_clean = 1'b1;
        flags_clean = 1'b1;
        hold_clean  = 1'b1;
        finished    = 1'b0;
        final_bank  = 'x;
        final_kept  = 'x;
        final_flags = 'x;

        @(negedge clk) start = 1'b1;
        previous  = bank;
        start_off = 3;
        for (int cycle = 1; cycle <= SWEEP_LIMIT + HOLD_CYCLES && state < 4; cycle++) begin
            @(negedge clk);
            if (cycle == start_off)
                start = 1'b0;
            if (cycle == restart) begin
                start     = 1'b1;
                start_off = cycle + 3;
            end

            case (state)
                // Start to code 0
                0: begin
                    waited++;
                    if (bank === 4'd0) begin
                        state = 1;
                        held  = 1;
                    end else begin
                        if (bank !== previous && order_clean) begin
                            check(1'b0, $sformatf("bank %0d before the sweep", bank));
                            order_clean = 1'b0;
                        end
                        if (waited >= START_LIMIT)
                            break;
                    end
                end

                // Codes 0 to 15, DWELL cycles each
                1: begin
                    if (flags_clean && (done !== 1'b0 || wide !== 1'b0 || empty !== 1'b0)) begin
                        check(1'b0, $sformatf("done %b wide %b empty %b during the sweep at code %0d",
                                              done, wide, empty, code));
                        flags_clean = 1'b0;
                    end
                    if (bank === 4'(code) && held < DWELL) begin
                        held++;
                    end else if (held == DWELL && code < CODES - 1 && bank === 4'(code + 1)) begin
                        code++;
                        held = 1;
                    end else if (held == DWELL && code == CODES - 1) begin
                        state  = 2;
                        waited = 0;
                        if (again_in_drain) begin
                            start     = 1'b1;
                            start_off = cycle + 3;
                        end
                    end else begin
                        check(1'b0, $sformatf("bank %0d after %0d cycles at code %0d",
                                              bank, held, code));
                        order_clean = 1'b0;
                        state       = 2;
                        waited      = 0;
                        limit       = SWEEP_LIMIT;
                    end
                end

                // Last votes to done
                2: begin
                    waited++;
                    if (done === 1'b1) begin
                        finished    = 1'b1;
                        state       = 3;
                        waited      = 0;
                        final_bank  = bank;
                        final_kept  = kept;
                        final_flags = {done, wide, empty};
                    end else if (waited >= limit) begin
                        break;
                    end
                end

                // Result held
                3: begin
                    waited++;
                    if (hold_clean && (bank !== final_bank || kept !== final_kept ||
                                       {done, wide, empty} !== final_flags)) begin
                        check(1'b0, $sformatf("result changed %0d cycles after done", waited));
                        hold_clean = 1'b0;
                    end
                    if (waited >= HOLD_CYCLES)
                        state = 4;
                end

                default: ;
            endcase
        end
        start     = 1'b0;
        recording = 1'b0;

        if (state == 0)
            check(1'b0, $sformatf("bank never left code %0d within %0d cycles of start",
                                  previous, START_LIMIT));
        else if (state < 3)
            check(1'b0, $sformatf("no done within %0d cycles of the last code", limit));
        evaluate(finished);
    endtask

    // A sweep whose readings must beat the level at the codes of pattern,
    // and whose longest run must give the answer
    task automatic expect_sweep(input string name, input logic [CODES-1:0] pattern,
                                input logic [3:0] answer_kept, input logic answer_wide,
                                input logic answer_empty);
        logic       finished;
        logic [3:0] result_kept;
        logic       result_wide;
        logic       result_empty;
        case_name = name;
        check(reading_pattern() === pattern,
              $sformatf("the readings beat the level at codes %b, not %b", reading_pattern(), pattern));
        result_of(pattern, result_kept, result_wide, result_empty);
        check(result_kept == answer_kept && result_wide == answer_wide && result_empty == answer_empty,
              "the case's own answer disagrees with the longest run");
        sweep(-1, 1'b0, finished);
    endtask

    // The tester's search: raise the level while the run is wide, step back
    // with half the step when a sweep is empty, and stop on a clean trim
    task automatic search(output int sweeps, output logic trimmed);
        real  step;
        logic finished;
        level   = FIRST_LEVEL;
        step    = FIRST_STEP;
        trimmed = 1'b0;
        sweeps  = 0;
        while (sweeps < MAX_SWEEPS && !trimmed) begin
            sweep(-1, 1'b0, finished);
            sweeps++;
            if (!finished)
                break;
            if (wide) begin
                level += step;
            end else if (empty) begin
                step  /= 2.0;
                level -= step;
            end else begin
                trimmed = 1'b1;
            end
        end
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    int   sweeps;
    logic trimmed;
    logic finished;
    int   best;
    int   distance;
    real  top;

    initial begin
        #1 save_typical();

        // First reset, clock running
        repeat (3) @(negedge clk);
        watching = 1'b1;
        expect_idle("during the first reset");
        rst_n = 1'b1;
        @(negedge clk);
        expect_idle("after the first reset");

        // Normal mode follows the fused code at once
        case_name = "normal mode";
        bank_code = 4'd3;
        #1 check(bank === 4'd3, $sformatf("bank %0d with bank_code 3", bank));
        bank_code = 4'd9;
        #1 check(bank === 4'd9, $sformatf("bank %0d with bank_code 9", bank));
        bank_code = HOME_CODE;
        @(negedge clk) test_en = 1'b1;
        // The detector's bias settles before the first start
        repeat (10) @(negedge clk);

        // Production search on the typical readings
        case_name = "typical search";
        restore_typical(typical_noise);
        best = best_s11_code();
        search(sweeps, trimmed);
        check(trimmed, $sformatf("no clean trim after %0d sweeps", sweeps));
        distance = int'(kept) - best;
        check(distance >= -1 && distance <= 1,
              $sformatf("kept %0d, best S11 at code %0d", kept, best));

        // Typical readings, quiet comparator
        restore_typical(0.0);
        top = reading(high_code);
        level_below(3);
        expect_sweep("three codes on the typical readings", 16'b0000_0001_1100_0000, 4'd7, 1'b0, 1'b0);
        level_below(5);
        expect_sweep("wide on the typical readings", 16'b0000_0011_1110_0000, 4'd7, 1'b1, 1'b0);
        level = top + 5.0e-3;
        expect_sweep("empty on the typical readings", 16'h0000, 4'd0, 1'b0, 1'b1);
        bank_code = 4'd6;
        level = top + 0.1e-3;
        expect_sweep("empty just above the peak", 16'h0000, 4'd0, 1'b0, 1'b1);
        bank_code = HOME_CODE;

        // Peak moved to the ends of the bank
        restore_typical(0.0);
        model.lg = 1.6 * typical_lg;
        level_below(2);
        expect_sweep("peak at code 0 by Lg, two codes", 16'b0000_0000_0000_0011, 4'd0, 1'b0, 1'b0);
        level_below(3);
        expect_sweep("peak at code 0 by Lg, three codes", 16'b0000_0000_0000_0111, 4'd1, 1'b0, 1'b0);
        restore_typical(0.0);
        for (int code = 0; code < CODES; code++)
            model.c_bank[code] = 0.5 * typical_c_bank[code];
        level_below(1);
        expect_sweep("peak at code 15 by the bank, one code", 16'b1000_0000_0000_0000, 4'd15, 1'b0, 1'b0);
        level_below(2);
        expect_sweep("peak at code 15 by the bank, two codes", 16'b1100_0000_0000_0000, 4'd14, 1'b0, 1'b0);

        // Shaped readings
        shape(16'b0000_0000_0000_0001);
        expect_sweep("single code 0", 16'b0000_0000_0000_0001, 4'd0, 1'b0, 1'b0);
        shape(16'b1000_0000_0000_0000);
        expect_sweep("single code 15", 16'b1000_0000_0000_0000, 4'd15, 1'b0, 1'b0);
        shape(16'b1110_0000_0000_0000);
        expect_sweep("three codes at the top", 16'b1110_0000_0000_0000, 4'd14, 1'b0, 1'b0);
        shape(16'b0011_1000_0000_0000);
        expect_sweep("three codes", 16'b0011_1000_0000_0000, 4'd12, 1'b0, 1'b0);
        shape(16'b0000_0000_0011_0000);
        expect_sweep("even run of two", 16'b0000_0000_0011_0000, 4'd4, 1'b0, 1'b0);
        shape(16'b0000_0011_1000_0110);
        expect_sweep("split runs, the later longer", 16'b0000_0011_1000_0110, 4'd8, 1'b0, 1'b0);
        shape(16'b0000_0100_0001_1100);
        expect_sweep("split runs, the earlier longer", 16'b0000_0100_0001_1100, 4'd3, 1'b0, 1'b0);
        shape(16'b0000_1110_0000_1110);
        expect_sweep("equal runs of three", 16'b0000_1110_0000_1110, 4'd2, 1'b0, 1'b0);
        shape(16'b0011_0000_0001_1000);
        expect_sweep("equal runs of two", 16'b0011_0000_0001_1000, 4'd3, 1'b0, 1'b0);
        shape(16'b0000_0100_0010_0000);
        expect_sweep("equal single codes", 16'b0000_0100_0010_0000, 4'd5, 1'b0, 1'b0);
        shape(16'b0000_0000_0001_1110);
        expect_sweep("even wide run of four", 16'b0000_0000_0001_1110, 4'd2, 1'b1, 1'b0);
        shape(16'b1111_1100_0000_0011);
        expect_sweep("wide run after a short one", 16'b1111_1100_0000_0011, 4'd12, 1'b1, 1'b0);
        shape(16'hffff);
        expect_sweep("every code beats", 16'hffff, 4'd7, 1'b1, 1'b0);
        shape(16'h0000);
        expect_sweep("no code beats", 16'h0000, 4'd0, 1'b0, 1'b1);

        // Majority vote under a loud comparator
        restore_typical(NOISY_RMS);
        level = 0.0;
        for (int code = 0; code < CODES; code++)
            level += reading(code) / CODES;
        for (int seed = 1; seed <= 6; seed++) begin
            case_name = $sformatf("noisy comparator, seed %0d", seed);
            model.noise_seed = seed;
            sweep(-1, 1'b0, finished);
        end

        // Start again during a sweep
        restore_typical(0.0);
        level_below(3);
        case_name = "start again mid-sweep";
        sweep(40, 1'b0, finished);
        case_name = "start again as the last code ends";
        sweep(-1, 1'b1, finished);

        // test_en falling mid-sweep
        case_name = "test_en falling mid-sweep";
        pulse_start();
        wait_bank(4'd7, 80);
        @(posedge clk) #5 test_en = 1'b0;
        #1 check(bank === bank_code && !done && !wide && !empty,
                 $sformatf("bank %0d done %b as test_en falls", bank, done));
        repeat (3) @(negedge clk);
        test_en = 1'b1;
        quiet(QUIET_CYCLES, "after the aborted sweep");
        expect_sweep("sweep after test_en returns", 16'b0000_0001_1100_0000, 4'd7, 1'b0, 1'b0);

        // pd rising mid-sweep
        case_name = "pd rising mid-sweep";
        pulse_start();
        wait_bank(4'd7, 80);
        @(posedge clk) #5 pd = 1'b1;
        #1 check(bank === bank_code && !done && !wide && !empty,
                 $sformatf("bank %0d done %b as pd rises", bank, done));
        #1 check(vdet == 0.0 && cmp === 1'b0,
                 $sformatf("vdet %.3f V cmp %b with pd high", vdet, cmp));
        repeat (3) @(negedge clk);
        pd = 1'b0;
        quiet(QUIET_CYCLES, "after the aborted sweep");
        expect_sweep("sweep after pd falls", 16'b0000_0001_1100_0000, 4'd7, 1'b0, 1'b0);

        case_name = "test_en falling after a trim";
        @(posedge clk) #5 test_en = 1'b0;
        #1 check(bank === bank_code && !done && !wide && !empty,
                 $sformatf("bank %0d done %b as test_en falls", bank, done));
        repeat (3) @(negedge clk);
        test_en = 1'b1;
        quiet(20, "after test_en returns");

        // test_en low for one cycle in each cycle of the last code
        for (int drop = 0; drop < DWELL; drop++) begin
            case_name = $sformatf("test_en low in cycle %0d of code 15", drop);
            pulse_start();
            wait_bank(4'd15, 120);
            repeat (drop) @(negedge clk);
            test_en = 1'b0;
            @(negedge clk) test_en = 1'b1;
            quiet(QUIET_CYCLES, "after the aborted sweep");
        end

        // rst_n falling mid-sweep
        expect_sweep("sweep before reset", 16'b0000_0001_1100_0000, 4'd7, 1'b0, 1'b0);
        case_name = "rst_n falling mid-sweep";
        pulse_start();
        wait_bank(4'd9, 80);
        @(posedge clk) #7 rst_n = 1'b0;
        #1 expect_idle("as reset asserts");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        #1 expect_idle("as reset releases");
        quiet(QUIET_CYCLES, "after reset");
        expect_sweep("sweep after reset", 16'b0000_0001_1100_0000, 4'd7, 1'b0, 1'b0);

        // Start held high through reset
        case_name = "start held through reset";
        @(negedge clk) begin
            rst_n = 1'b0;
            start = 1'b1;
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        quiet(20, "with start high");
        start = 1'b0;
        quiet(QUIET_CYCLES, "after start falls");
        expect_sweep("sweep after start was held", 16'b0000_0001_1100_0000, 4'd7, 1'b0, 1'b0);

        // Reset with the clock running
        case_name = "reset with the clock running";
        @(posedge clk) #10 rst_n = 1'b0;
        #1 expect_idle("as reset asserts");
        repeat (2) begin
            @(negedge clk);
            expect_idle("during reset");
        end
        @(posedge clk) #10 rst_n = 1'b1;
        #1 expect_idle("as reset releases");
        repeat (3) begin
            @(negedge clk);
            expect_idle("after reset");
        end
        expect_sweep("sweep before the clock stops", 16'b0000_0001_1100_0000, 4'd7, 1'b0, 1'b0);

        // Reset with the clock stopped
        case_name = "reset with the clock stopped";
        @(negedge clk) clock_run = 1'b0;
        #100 rst_n = 1'b0;
        #1 expect_idle("as reset asserts");
        #100 rst_n = 1'b1;
        #1 expect_idle("as reset releases");
        #100 expect_idle("with the clock still stopped");
        clock_run = 1'b1;
        repeat (3) begin
            @(negedge clk);
            expect_idle("as the clock restarts");
        end
        expect_sweep("sweep after the clock restarts", 16'b0000_0001_1100_0000, 4'd7, 1'b0, 1'b0);

        // test_en falling with the clock stopped
        case_name = "test_en falling with the clock stopped";
        @(negedge clk) clock_run = 1'b0;
        #100 test_en = 1'b0;
        #1 check(bank === bank_code && !done && !wide && !empty,
                 $sformatf("bank %0d done %b as test_en falls", bank, done));
        #100 check(bank === bank_code && !done,
                   $sformatf("bank %0d done %b with the clock still stopped", bank, done));
        clock_run = 1'b1;
        repeat (3) @(negedge clk);
        test_en = 1'b1;
        quiet(20, "after the clock restarts");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
