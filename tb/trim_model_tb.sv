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
    localparam int         MAX_SWEEPS   = 48;
    localparam int         RUN_LIMIT    = 60000;
    localparam real        FIRST_LEVEL  = 0.0;
    localparam real        FIRST_STEP   = 0.05;
    localparam real        CLEAR_SIGMA  = 6.0;
    localparam real        NOISY_RMS    = 15.0e-3;

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // One case a line, run in order: name, stimulus words in time order, and
    // the expected result. Readings are typical with the comparator quiet
    // (typical), with its noise as given (noisy) or NOISY_RMS (loud) and the
    // noise seed (seed=N), with Lg or every bank capacitance scaled (lg*F,
    // bank*F), or shaped so that the codes set in B take the typical peak's
    // bank and the others the trough's, the level halfway (shape=B). The level
    // lies between the readings ranked N and N + 1 (rankN), mV above the peak
    // (top+mV) or at the mean reading (mean). A sweep is followed code by code,
    // with a second start at cycle N (restart=N) or as its last code ends
    // (again), and search is the tester's level search. The tester pulses start
    // for three cycles (start), waits for a bank code (bank=C), drives a pin
    // (pin=V), stops or runs the clock (stop, run) and waits N falling edges
    // (negN), T ns after a rising one (edge+T) or T ns (#T). Unknown outputs
    // are counted from the first reset on (watch). Checks are made
    // 1 ns on (idle: outputs as reset leaves them, fused: bank on bank_code and
    // every flag low, off: detector and comparator off) or at N falling edges
    // (idleN, quietN: no done and bank on bank_code). A sweep expects the codes
    // that beat the level, and kept and flags (w wide, e empty) of their
    // longest run, besides the checks of every sweep (vote). The search expects
    // kept within one code of the best S11 (near).
    string cases [] = '{
    //   case                                     stimulus                                                   expected
        "first reset                            | neg3 watch idle rst_n=1 neg1                             | idle",
        "normal mode                            | bank_code=3 fused bank_code=9                            | fused",
        "typical search                         | bank_code=11 neg1 test_en=1 neg10 noisy search           | near",
        "three codes on the typical readings    | typical rank3 sweep                                      | 0000_0001_1100_0000 7 -",
        "wide on the typical readings           | typical rank5 sweep                                      | 0000_0011_1110_0000 7 w",
        "empty on the typical readings          | typical top+5.0 sweep                                    | 0000_0000_0000_0000 0 e",
        "empty just above the peak              | bank_code=6 typical top+0.1 sweep bank_code=11           | 0000_0000_0000_0000 0 e",
        "peak at code 0 by Lg, two codes        | typical lg*1.6 rank2 sweep                               | 0000_0000_0000_0011 0 -",
        "peak at code 0 by Lg, three codes      | typical lg*1.6 rank3 sweep                               | 0000_0000_0000_0111 1 -",
        "peak at code 15 by the bank, one code  | typical bank*0.5 rank1 sweep                             | 1000_0000_0000_0000 15 -",
        "peak at code 15 by the bank, two codes | typical bank*0.5 rank2 sweep                             | 1100_0000_0000_0000 14 -",
        "single code 0                          | typical shape=0000_0000_0000_0001 sweep                  | 0000_0000_0000_0001 0 -",
        "single code 15                         | typical shape=1000_0000_0000_0000 sweep                  | 1000_0000_0000_0000 15 -",
        "three codes at the top                 | typical shape=1110_0000_0000_0000 sweep                  | 1110_0000_0000_0000 14 -",
        "three codes                            | typical shape=0011_1000_0000_0000 sweep                  | 0011_1000_0000_0000 12 -",
        "even run of two                        | typical shape=0000_0000_0011_0000 sweep                  | 0000_0000_0011_0000 4 -",
        "split runs, the later longer           | typical shape=0000_0011_1000_0110 sweep                  | 0000_0011_1000_0110 8 -",
        "split runs, the earlier longer         | typical shape=0000_0100_0001_1100 sweep                  | 0000_0100_0001_1100 3 -",
        "equal runs of three                    | typical shape=0000_1110_0000_1110 sweep                  | 0000_1110_0000_1110 2 -",
        "equal runs of two                      | typical shape=0011_0000_0001_1000 sweep                  | 0011_0000_0001_1000 3 -",
        "equal single codes                     | typical shape=0000_0100_0010_0000 sweep                  | 0000_0100_0010_0000 5 -",
        "even wide run of four                  | typical shape=0000_0000_0001_1110 sweep                  | 0000_0000_0001_1110 2 w",
        "wide run after a short one             | typical shape=1111_1100_0000_0011 sweep                  | 1111_1100_0000_0011 12 w",
        "every code beats                       | typical shape=1111_1111_1111_1111 sweep                  | 1111_1111_1111_1111 7 w",
        "no code beats                          | typical shape=0000_0000_0000_0000 sweep                  | 0000_0000_0000_0000 0 e",
        "noisy comparator, seed 1               | loud mean seed=1 sweep                                   | vote",
        "noisy comparator, seed 2               | loud mean seed=2 sweep                                   | vote",
        "noisy comparator, seed 3               | loud mean seed=3 sweep                                   | vote",
        "noisy comparator, seed 4               | loud mean seed=4 sweep                                   | vote",
        "noisy comparator, seed 5               | loud mean seed=5 sweep                                   | vote",
        "noisy comparator, seed 6               | loud mean seed=6 sweep                                   | vote",
        "start again mid-sweep                  | typical rank3 restart=40 sweep                           | 0000_0001_1100_0000 7 -",
        "start again as the last code ends      | again sweep                                              | 0000_0001_1100_0000 7 -",
        "test_en falling mid-sweep              | start bank=7 edge+5 test_en=0 fused neg3 test_en=1       | quiet120",
        "sweep after test_en returns            | sweep                                                    | 0000_0001_1100_0000 7 -",
        "pd rising mid-sweep                    | start bank=7 edge+5 pd=1 fused off neg3 pd=0             | quiet120",
        "sweep after pd falls                   | sweep                                                    | 0000_0001_1100_0000 7 -",
        "test_en falling after a trim           | edge+5 test_en=0 fused neg3 test_en=1                    | quiet20",
        "test_en low in cycle 0 of code 15      | start bank=15 neg0 test_en=0 neg1 test_en=1              | quiet120",
        "test_en low in cycle 1 of code 15      | start bank=15 neg1 test_en=0 neg1 test_en=1              | quiet120",
        "test_en low in cycle 2 of code 15      | start bank=15 neg2 test_en=0 neg1 test_en=1              | quiet120",
        "test_en low in cycle 3 of code 15      | start bank=15 neg3 test_en=0 neg1 test_en=1              | quiet120",
        "test_en low in cycle 4 of code 15      | start bank=15 neg4 test_en=0 neg1 test_en=1              | quiet120",
        "test_en low in cycle 5 of code 15      | start bank=15 neg5 test_en=0 neg1 test_en=1              | quiet120",
        "sweep before reset                     | sweep                                                    | 0000_0001_1100_0000 7 -",
        "rst_n falling mid-sweep                | start bank=9 edge+7 rst_n=0 idle neg2 rst_n=1 idle       | quiet120",
        "sweep after reset                      | sweep                                                    | 0000_0001_1100_0000 7 -",
        "start held through reset               | neg1 rst_n=0 start=1 neg2 rst_n=1 quiet20 start=0        | quiet120",
        "sweep after start was held             | sweep                                                    | 0000_0001_1100_0000 7 -",
        "reset with the clock running           | edge+10 rst_n=0 idle idle2 edge+10 rst_n=1 idle          | idle3",
        "sweep before the clock stops           | sweep                                                    | 0000_0001_1100_0000 7 -",
        "reset with the clock stopped           | stop #100 rst_n=0 idle #100 rst_n=1 idle #100 idle run   | idle3",
        "sweep after the clock restarts         | sweep                                                    | 0000_0001_1100_0000 7 -",
        "test_en falling with the clock stopped | stop #100 test_en=0 fused #100 fused run neg3 test_en=1  | quiet20"
    };

    // -------------------------------------------------------------------------
    // Controller and model
    // -------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       pd = 1'b0;
    logic       start = 1'b0;
    logic [3:0] bank_code = 4'd11;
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

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int    failures = 0;
    int    unknowns = 0;
    string case_name = "start-up";
    string word = "";
    logic  watching = 1'b0;

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic expect_known(input string when);
        if ((^{bank, kept, done, wide, empty}) === 1'bx) begin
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

    task automatic expect_idle();
        expect_known({"at ", word});
        check(!done && !wide && !empty && kept === 4'd0 && bank === bank_code,
              $sformatf("%s, bank %0d kept %0d done %b wide %b empty %b",
                        word, bank, kept, done, wide, empty));
    endtask

    task automatic quiet(input int cycles);
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            @(negedge clk);
            if (done !== 1'b0 || bank !== bank_code) begin
                check(1'b0, $sformatf("done %b and bank %0d after %0d cycles of %s",
                                      done, bank, cycle, word));
                break;
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Model readings
    // -------------------------------------------------------------------------

    int high_code = 0;
    int low_code  = 0;

    function automatic real reading(int code);
        return model.detector_law(model.ld_amplitude(code));
    endfunction

    function automatic logic [CODES-1:0] reading_pattern();
        for (int code = 0; code < CODES; code++)
            reading_pattern[code] = reading(code) - level - model.cmp_offset > 0.0;
    endfunction

    // Bank parameters of code as given for source, capacitance scaled
    task automatic load_code(input int code, input int source, input real scale);
        model.c_bank[code]   = scale * model.required($sformatf("c_bank%0d", source));
        model.r_bank[code]   = model.required($sformatf("r_bank%0d", source));
        model.c_bank_g[code] = model.required($sformatf("c_bank_g%0d", source));
        model.c_bank_s[code] = model.required($sformatf("c_bank_s%0d", source));
        model.g_bank_g[code] = model.required($sformatf("g_bank_g%0d", source));
        model.g_bank_s[code] = model.required($sformatf("g_bank_s%0d", source));
    endtask

    task automatic restore_typical(input real noise);
        for (int code = 0; code < CODES; code++)
            load_code(code, code, 1.0);
        model.lg         = model.required("lg");
        model.cmp_offset = model.required("cmp_offset");
        model.cmp_noise  = noise;
    endtask

    // Reading ranked count, 1 the highest
    function automatic real ranked(int count);
        int above;
        for (int code = 0; code < CODES; code++) begin
            above = 0;
            for (int other = 0; other < CODES; other++)
                above += reading(other) > reading(code);
            if (above == count - 1)
                return reading(code);
        end
        return 0.0;
    endfunction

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

    // -------------------------------------------------------------------------
    // Expected result
    // -------------------------------------------------------------------------

    task automatic result_of(input logic [CODES-1:0] beats, output logic [3:0] result_kept,
                             output logic result_wide, output logic result_empty);
        int first = 0;
        int length = 0;
        int run_first = 0;
        int run_length = 0;
        for (int code = 0; code < CODES; code++) begin
            run_length = beats[code] ? run_length + 1 : 0;
            if (run_length == 1)
                run_first = code;
            if (run_length > length) begin
                length = run_length;
                first  = run_first;
            end
        end
        result_empty = length == 0;
        result_wide  = length > WIDE_RUN;
        result_kept  = result_empty ? 4'd0 : 4'(first + (length - 1) / 2);
    endtask

    // -------------------------------------------------------------------------
    // Strobe recorder
    // -------------------------------------------------------------------------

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

    // The controller's verdicts against the majority of the decisions it
    // counted, and the result against the longest run of those verdicts
    task automatic evaluate(input logic finished);
        logic [CODES-1:0] beats;
        logic [3:0]       result_kept;
        logic             result_wide;
        logic             result_empty;
        real              margin;
        real              clear;

        // A decision this far from the level cannot be turned by the noise
        clear = CLEAR_SIGMA * model.cmp_noise;
        if (clear < 1.0e-9)
            clear = 1.0e-9;

        for (int code = 0; code < CODES; code++) begin
            beats[code] = 2 * ones[code] > strobes[code];
            margin      = reading(code) - level - model.cmp_offset;
            check(strobes[code] == STROBES,
                  $sformatf("%0d strobes counted at code %0d", strobes[code], code));
            check(verdicts[code] == 1 && verdict[code] === beats[code],
                  $sformatf("code %0d voted %b on %0d of %0d strobes beating",
                            code, verdict[code], ones[code], strobes[code]));
            check(!(margin > clear && !beats[code]) && !(margin < -clear && beats[code]),
                  $sformatf("code %0d decided %b at %.3f mV from the level",
                            code, beats[code], margin * 1.0e3));
        end
        check(misplaced == 0,
              $sformatf("%0d strobes counted a decision not taken on their settled code",
                        misplaced));

        result_of(beats, result_kept, result_wide, result_empty);
        if (finished) begin
            check(wide === result_wide && empty === result_empty,
                  $sformatf("wide %b empty %b on codes %b, expected %b %b",
                            wide, empty, beats, result_wide, result_empty));
            check(kept === result_kept,
                  $sformatf("kept %0d on codes %b, expected %0d", kept, beats, result_kept));
            check(bank === (result_wide || result_empty ? bank_code : result_kept),
                  $sformatf("bank %0d after the sweep", bank));
        end
    endtask

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------

    // start is high for three cycles from cycle 0 of a sweep, and again from
    // restart_at and again_at where those are set
    int sweep_cycle = 0;
    int restart_at  = -1;
    int again_at    = -1;
    bit again       = 1'b0;

    function automatic bit start_pulse(int from);
        return from >= 0 && sweep_cycle >= from && sweep_cycle < from + 3;
    endfunction

    task automatic tick();
        @(negedge clk);
        sweep_cycle++;
        start = start_pulse(0) || start_pulse(restart_at) || start_pulse(again_at);
    endtask

    task automatic sweep(output logic finished);
        logic [3:0] previous;
        logic [3:0] final_bank;
        logic [3:0] final_kept;
        logic [2:0] final_flags;
        int         waited = 0;
        int         limit = DONE_LIMIT;
        bit         clean = 1'b1;

        // The model computes a reading again only on a bank change, so a
        // bank on code 0 leaves test mode briefly to go to bank_code
        if (bank === 4'd0) begin
            @(negedge clk) test_en = 1'b0;
            repeat (3) @(negedge clk);
            test_en = 1'b1;
            repeat (3) @(negedge clk);
        end

        clear_records();
        recording   = 1'b1;
        finished    = 1'b0;
        sweep_cycle = 0;
        again_at    = -1;
        @(negedge clk) start = 1'b1;
        previous = bank;

        // Start to code 0
        do begin
            tick();
            waited++;
            if (bank !== 4'd0 && bank !== previous && clean) begin
                check(1'b0, $sformatf("bank %0d before the sweep", bank));
                clean = 1'b0;
            end
        end while (bank !== 4'd0 && waited < START_LIMIT);

        if (bank === 4'd0) begin
            // Codes 0 to 15, DWELL cycles each, then the last votes to done
            clean = 1'b1;
            for (int step = 1; step <= CODES * DWELL; step++) begin
                tick();
                if (clean && (done !== 1'b0 || wide !== 1'b0 || empty !== 1'b0)) begin
                    check(1'b0, $sformatf("done %b wide %b empty %b during the sweep at code %0d",
                                          done, wide, empty, step / DWELL));
                    clean = 1'b0;
                end
                if (step < CODES * DWELL && bank !== 4'(step / DWELL)) begin
                    check(1'b0, $sformatf("bank %0d in cycle %0d of the sweep", bank, step));
                    limit = SWEEP_LIMIT;
                    break;
                end
            end
            if (again && limit == DONE_LIMIT) begin
                again_at = sweep_cycle;
                start    = 1'b1;
            end
            waited = 0;
            do begin
                tick();
                waited++;
            end while (done !== 1'b1 && waited < limit);
            finished = done === 1'b1;
            check(finished, $sformatf("no done within %0d cycles of the last code", limit));
        end else begin
            check(1'b0, $sformatf("bank never left code %0d within %0d cycles of start",
                                  previous, START_LIMIT));
        end

        // Result held
        final_bank  = bank;
        final_kept  = kept;
        final_flags = {done, wide, empty};
        clean       = 1'b1;
        for (int cycle = 1; finished && clean && cycle <= HOLD_CYCLES; cycle++) begin
            tick();
            clean = bank === final_bank && kept === final_kept && {done, wide, empty} === final_flags;
            check(clean, $sformatf("result changed %0d cycles after done", cycle));
        end
        start      = 1'b0;
        recording  = 1'b0;
        restart_at = -1;
        again      = 1'b0;
        evaluate(finished);
    endtask

    // Raise the level while the run is wide, step back with half the step
    // when a sweep is empty, and stop on a clean trim
    task automatic search();
        real  step = FIRST_STEP;
        int   sweeps = 0;
        logic finished = 1'b1;
        logic trimmed = 1'b0;
        level = FIRST_LEVEL;
        while (sweeps < MAX_SWEEPS && finished && !trimmed) begin
            sweep(finished);
            sweeps++;
            if (wide) begin
                level += step;
            end else if (empty) begin
                step  /= 2.0;
                level -= step;
            end else begin
                trimmed = finished;
            end
        end
        check(trimmed, $sformatf("no clean trim after %0d sweeps", sweeps));
    endtask

    // -------------------------------------------------------------------------
    // Case words
    // -------------------------------------------------------------------------

    logic [CODES-1:0] codes;
    int               answer_kept;
    string            answer_flag;

    task automatic act();
        int               number;
        real              value;
        logic             finished;
        bit               found = 1'b0;
        logic [CODES-1:0] shape;

        // Readings and level
        if (word == "typical" || word == "noisy" || word == "loud")
            restore_typical(word == "noisy" ? model.required("cmp_noise") :
                            word == "loud" ? NOISY_RMS : 0.0);
        else if ($sscanf(word, "lg*%f", value) == 1)
            model.lg *= value;
        else if ($sscanf(word, "bank*%f", value) == 1)
            for (int code = 0; code < CODES; code++)
                load_code(code, code, value);
        else if ($sscanf(word, "shape=%b", shape) == 1) begin
            level = 0.5 * (reading(high_code) + reading(low_code)) - model.cmp_offset;
            for (int code = 0; code < CODES; code++)
                load_code(code, shape[code] ? high_code : low_code, 1.0);
        end else if ($sscanf(word, "rank%d", number) == 1)
            level = 0.5 * (ranked(number) + ranked(number + 1)) - model.cmp_offset;
        else if ($sscanf(word, "top+%f", value) == 1)
            level = reading(high_code) + value * 1.0e-3;
        else if (word == "mean") begin
            level = 0.0;
            for (int code = 0; code < CODES; code++)
                level += reading(code) / CODES;
        end else if ($sscanf(word, "seed=%d", number) == 1)
            model.noise_seed = number;

        // Sweeps
        else if (word == "sweep")
            sweep(finished);
        else if (word == "search")
            search();
        else if ($sscanf(word, "restart=%d", number) == 1)
            restart_at = number;
        else if (word == "again")
            again = 1'b1;

        // Tester
        else if (word == "start") begin
            @(negedge clk) start = 1'b1;
            repeat (3) @(negedge clk);
            start = 1'b0;
        end else if ($sscanf(word, "bank=%d", number) == 1) begin
            for (int cycle = 0; cycle < START_LIMIT + DWELL * (number + 1) && !found; cycle++) begin
                @(negedge clk);
                found = bank === 4'(number);
            end
            check(found, $sformatf("bank never reached code %0d", number));
        end else if ($sscanf(word, "test_en=%d", number) == 1)
            test_en = number;
        else if ($sscanf(word, "pd=%d", number) == 1)
            pd = number;
        else if ($sscanf(word, "rst_n=%d", number) == 1)
            rst_n = number;
        else if ($sscanf(word, "start=%d", number) == 1)
            start = number;
        else if ($sscanf(word, "bank_code=%d", number) == 1)
            bank_code = number;
        else if (word == "stop")
            @(negedge clk) clock_run = 1'b0;
        else if (word == "run")
            clock_run = 1'b1;
        else if (word == "watch")
            watching = 1'b1;
        else if ($sscanf(word, "neg%d", number) == 1)
            repeat (number) @(negedge clk);
        else if ($sscanf(word, "edge+%d", number) == 1)
            @(posedge clk) #(number);
        else if ($sscanf(word, "#%d", number) == 1)
            #(number);

        // Checks
        else if (word == "idle")
            #1 expect_idle();
        else if ($sscanf(word, "idle%d", number) == 1)
            repeat (number) @(negedge clk) expect_idle();
        else if (word == "fused")
            #1 check(bank === bank_code && !done && !wide && !empty,
                     $sformatf("bank %0d done %b wide %b empty %b", bank, done, wide, empty));
        else if (word == "off")
            #1 check(vdet == 0.0 && cmp === 1'b0, $sformatf("vdet %.3f V cmp %b", vdet, cmp));
        else if ($sscanf(word, "quiet%d", number) == 1)
            quiet(number);
        else if (word == "near") begin
            number = best_s11_code();
            check(int'(kept) >= number - 1 && int'(kept) <= number + 1,
                  $sformatf("kept %0d, best S11 at code %0d", kept, number));
        end else if (word == "vote")
            ;
        else if (word.len() == 19 && $sscanf(word, "%b", codes) == 1)
            check(reading_pattern() === codes,
                  $sformatf("the readings beat the level at codes %b", reading_pattern()));
        else if (word.len() <= 2 && $sscanf(word, "%d", number) == 1)
            answer_kept = number;
        else if (word == "w" || word == "e" || word == "-")
            answer_flag = word;
        else
            $fatal(1, "unknown word %s in case %s", word, case_name);
    endtask

    // -------------------------------------------------------------------------
    // Case loop
    // -------------------------------------------------------------------------

    // Each word of line from position from up to position to
    task automatic run(input string line, input int from, input int to);
        int first = -1;
        for (int position = from; position <= to; position++)
            if (position == to || line[position] == " ") begin
                if (first >= 0) begin
                    word = line.substr(first, position - 1);
                    act();
                end
                first = -1;
            end else if (first < 0) begin
                first = position;
            end
    endtask

    initial begin
        string      line;
        int         bar [2];
        int         last;
        logic [3:0] result_kept;
        logic       result_wide;
        logic       result_empty;

        #1;
        for (int code = 1; code < CODES; code++) begin
            high_code = reading(code) > reading(high_code) ? code : high_code;
            low_code  = reading(code) < reading(low_code) ? code : low_code;
        end

        foreach (cases[index]) begin
            line = cases[index];
            bar[0] = line.len();
            bar[1] = line.len();
            for (int position = line.len() - 1; position >= 0; position--)
                if (line[position] == "|") begin
                    bar[0] = position;
                    if (bar[1] == line.len())
                        bar[1] = position;
                end
            last = bar[0] - 1;
            while (line[last] == " ")
                last--;
            case_name = line.substr(0, last);
            word      = "";
            codes     = 'x;
            run(line, bar[0] + 1, bar[1]);
            run(line, bar[1] + 1, line.len());

            // A sweep's codes must give its own kept and flags
            if (!$isunknown(codes)) begin
                result_of(codes, result_kept, result_wide, result_empty);
                check(result_kept == answer_kept && result_wide == (answer_flag == "w") &&
                      result_empty == (answer_flag == "e"),
                      "the case's own answer disagrees with the longest run");
            end
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
