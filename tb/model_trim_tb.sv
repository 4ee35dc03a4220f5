// =============================================================================
// model_trim_tb.sv   Production trim search on the model
// =============================================================================

`timescale 1ns / 1ps

module model_trim_tb;

    localparam int CODES       = 16;
    localparam int MAX_SWEEPS  = 160;
    localparam int SWEEP_LIMIT = 200;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       pd = 1'b0;
    logic       start = 1'b0;
    logic [3:0] bank_code = 4'd0;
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

    // 20 MHz from the tester
    always #25 clk = ~clk;

    // ---------------------------------------------------------------------------
    // Tester
    // ---------------------------------------------------------------------------

    // One sweep from a start pulse of three cycles; a sweep that never
    // reports done leaves finished low
    task automatic sweep(output logic finished);
        @(negedge clk) start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
        finished = 1'b0;
        for (int cycle = 0; cycle < SWEEP_LIMIT && !finished; cycle++) begin
            @(negedge clk);
            finished = done;
        end
    endtask

    // Raise the level by the coarse step while the run is wide. At the first
    // sweep that is not wide, step back and go on with the fine step, and at
    // each later empty one step back and halve it. Stop on done with neither
    // flag. A coarse step that ends on a narrow run is not kept, because the
    // level may then sit between the top readings.
    task automatic search(input real first_level, input real coarse_step, input real fine_step,
                          output int sweeps, output logic trimmed);
        real  step;
        logic finished;
        logic coarse;
        level   = first_level;
        step    = coarse_step;
        coarse  = 1'b1;
        trimmed = 1'b0;
        sweeps  = 0;
        while (sweeps < MAX_SWEEPS && !trimmed) begin
            sweep(finished);
            sweeps++;
            if (!finished)
                break;
            if (wide) begin
                level += step;
            end else if (empty || coarse) begin
                level -= step;
                step   = coarse ? fine_step : step / 2.0;
                coarse = 1'b0;
                level += step;
            end else begin
                trimmed = 1'b1;
            end
        end
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------

    int   seeds;
    real  first_level, coarse_step, fine_step;
    int   sweeps;
    logic trimmed;

    initial begin
        if (!$value$plusargs("seeds=%d", seeds))
            $fatal(1, "the number of noise draws is not given");
        if (!$value$plusargs("first_level=%f", first_level))
            $fatal(1, "the tester's first level is not given");
        if (!$value$plusargs("coarse_step=%f", coarse_step))
            $fatal(1, "the tester's coarse step is not given");
        if (!$value$plusargs("fine_step=%f", fine_step))
            $fatal(1, "the tester's fine step is not given");

        #1;
        for (int code = 0; code < CODES; code++) begin
            $display("model_s21_code%0d = %.4f", code, model.s21_db(code, model.f_rf));
            $display("model_s11_code%0d = %.4f", code, worst_s11(code));
            $display("model_amplitude_code%0d = %.6f", code, model.ld_amplitude(code));
        end

        for (int seed = 1; seed <= seeds; seed++) begin
            model.noise_seed = seed;
            rst_n   = 1'b0;
            test_en = 1'b0;
            repeat (4) @(negedge clk);
            rst_n = 1'b1;
            @(negedge clk) test_en = 1'b1;
            // The detector's bias settles before the first start
            repeat (10) @(negedge clk);
            search(first_level, coarse_step, fine_step, sweeps, trimmed);
            $display("draw%0d = %0d %0d %0d %0d %0d %.6f", seed, kept, done, wide, empty,
                     sweeps, level);
        end
        $finish;
    end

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

endmodule
