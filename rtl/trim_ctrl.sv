// =============================================================================
// trim_ctrl.sv   Test-mode controller for the input-match trim
// =============================================================================

`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       pd,
    input  logic       start,
    input  logic       cmp,
    input  logic [3:0] bank_code,
    output logic [3:0] bank,
    output logic [3:0] kept,
    output logic       done,
    output logic       wide,
    output logic       empty
);

    localparam int DWELL   = 6;
    localparam int STROBE0 = 3;
    localparam int LATENCY = 2;
    localparam int WIDE_RUN = 3;

    // ---------------------------------------------------------------------------
    // Synchronisers
    // ---------------------------------------------------------------------------

    // pd overrides test_en
    logic test_request;

    assign test_request = test_en & ~pd;

    logic [1:0] cmp_sync;
    logic [2:0] start_sync;
    logic [1:0] test_sync;

    // start_sync resets high, so a start held through reset is no edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sync   <= '0;
            start_sync <= '1;
        end else begin
            cmp_sync   <= {cmp_sync[0], cmp};
            start_sync <= {start_sync[1:0], start};
        end
    end

    // test_en low or pd high clears test_sync at once, and only the return of
    // test mode is synchronised. A drop between two clock edges or with the
    // clock stopped still ends the sweep, and test mode comes back two edges
    // later, after the sweep and done have been cleared.
    logic test_clear_n;

    assign test_clear_n = rst_n & test_request;

    always_ff @(posedge clk or negedge test_clear_n) begin
        if (!test_clear_n)
            test_sync <= '0;
        else
            test_sync <= {test_sync[0], 1'b1};
    end

    logic decision;
    logic start_rise;
    logic test_mode;

    assign decision   = cmp_sync[1];
    assign start_rise = start_sync[1] & ~start_sync[2];
    assign test_mode  = test_sync[1];

    // ---------------------------------------------------------------------------
    // Sweep sequencer
    // ---------------------------------------------------------------------------

    // The vote stage runs LATENCY cycles behind the bank, because the decision
    // of a strobe crosses the two synchroniser flops before it can be counted.
    logic       sweeping;
    logic [3:0] code;
    logic [2:0] phase;
    logic [1:0] drain;

    logic               begin_sweep;

    assign begin_sweep = test_mode && start_rise && !sweeping && drain == 0;

    logic [LATENCY-1:0] vote_valid;
    logic [3:0]         vote_code  [LATENCY];
    logic [2:0]         vote_phase [LATENCY];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sweeping <= 1'b0;
            code     <= '0;
            phase    <= '0;
        end else if (!test_mode) begin
            sweeping <= 1'b0;
        end else if (begin_sweep) begin
            sweeping <= 1'b1;
            code     <= '0;
            phase    <= '0;
        end else if (sweeping) begin
            if (phase == DWELL - 1) begin
                phase <= '0;
                if (code == 4'd15)
                    sweeping <= 1'b0;
                else
                    code <= code + 4'd1;
            end else begin
                phase <= phase + 3'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vote_valid <= '0;
            for (int i = 0; i < LATENCY; i++) begin
                vote_code[i]  <= '0;
                vote_phase[i] <= '0;
            end
        end else begin
            vote_valid[0] <= sweeping & test_mode;
            vote_code[0]  <= code;
            vote_phase[0] <= phase;
            for (int i = 1; i < LATENCY; i++) begin
                vote_valid[i] <= vote_valid[i-1] & test_mode;
                vote_code[i]  <= vote_code[i-1];
                vote_phase[i] <= vote_phase[i-1];
            end
        end
    end

    // A sweep that test mode leaves, even for one clock, ends without done
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            drain <= '0;
        else if (!test_mode)
            drain <= '0;
        else if (sweeping && phase == DWELL - 1 && code == 4'd15)
            drain <= 2'(LATENCY + 1);
        else if (drain != 0)
            drain <= drain - 2'd1;
    end

    // ---------------------------------------------------------------------------
    // Majority of three strobes
    // ---------------------------------------------------------------------------

    logic       strobe;
    logic       last_strobe;
    logic [3:0] strobe_code;
    logic [1:0] votes;
    logic       beat;

    assign strobe      = vote_valid[LATENCY-1] && vote_phase[LATENCY-1] >= 3'(STROBE0);
    assign last_strobe = strobe && vote_phase[LATENCY-1] == 3'(DWELL - 1);
    assign strobe_code = vote_code[LATENCY-1];
    assign beat        = (votes + 2'(decision)) >= 2'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            votes <= '0;
        else if (!strobe || last_strobe)
            votes <= '0;
        else
            votes <= votes + 2'(decision);
    end

    // ---------------------------------------------------------------------------
    // Longest run
    // ---------------------------------------------------------------------------

    logic [3:0] run_first, best_first;
    logic [4:0] run_length, best_length;
    logic [4:0] next_length;

    assign next_length = run_length + 5'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_first   <= '0;
            run_length  <= '0;
            best_first  <= '0;
            best_length <= '0;
        end else if (begin_sweep) begin
            run_first   <= '0;
            run_length  <= '0;
            best_first  <= '0;
            best_length <= '0;
        end else if (last_strobe) begin
            if (beat) begin
                if (run_length == 0)
                    run_first <= strobe_code;
                run_length <= next_length;
                // Strictly longer only, so the first of equal runs is kept
                if (next_length > best_length) begin
                    best_length <= next_length;
                    best_first  <= (run_length == 0) ? strobe_code : run_first;
                end
            end else begin
                run_length <= '0;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Result and bank multiplexer
    // ---------------------------------------------------------------------------

    logic [4:0] centre;
    logic       done_q, wide_q, empty_q;

    assign centre = {1'b0, best_first} + ((best_length - 5'd1) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done_q  <= 1'b0;
            wide_q  <= 1'b0;
            empty_q <= 1'b0;
            kept    <= '0;
        end else if (!test_mode || begin_sweep) begin
            done_q  <= 1'b0;
            wide_q  <= 1'b0;
            empty_q <= 1'b0;
        end else if (drain == 2'd1) begin
            done_q  <= 1'b1;
            empty_q <= best_length == 0;
            wide_q  <= best_length > 5'(WIDE_RUN);
            kept    <= (best_length == 0) ? 4'd0 : centre[3:0];
        end
    end

    // The bank and the flags follow the synchronised test mode alone. It falls
    // with test_en or pd at once, so the fused code returns even with the clock
    // stopped, and it rises only after the flags have been cleared.
    assign done  = done_q & test_mode;
    assign wide  = wide_q & test_mode;
    assign empty = empty_q & test_mode;

    logic trimmed;

    assign trimmed = done & ~wide & ~empty;

    always_comb begin
        if (test_mode && sweeping)
            bank = code;
        else if (trimmed)
            bank = kept;
        else
            bank = bank_code;
    end

endmodule
