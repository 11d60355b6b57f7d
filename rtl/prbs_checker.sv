module prbs_checker #(
    parameter int SYNC_WORDS = 4,
    parameter int LOSS_WORDS = 4,
    parameter int LOSS_ERRORS = 8
) (
    input  logic        clk1g,
    input  logic        reset,
    input  logic        enable,
    input  logic        pattern,
    input  logic        clear,
    input  logic [31:0] data_word,
    output logic        synced,
    output logic [31:0] bits,
    output logic [31:0] errors
);

    logic [30:0] history, history_generated, history_received;
    logic [31:0] expected;
    logic [5:0]  mismatches;
    logic [2:0]  good_words, bad_words;
    logic        pattern_last;
    logic        history_live;
    logic [32:0] bits_sum, errors_sum;

    prbs_generator generator (
        .pattern      (pattern),
        .history      (history),
        .word         (expected),
        .history_next (history_generated)
    );

    // an all-zero history predicts zeros forever, so it never counts towards sync
    always_comb begin
        for (int i = 0; i < 31; i++) history_received[i] = data_word[31 - i];
        mismatches = '0;
        for (int k = 0; k < 32; k++) mismatches = mismatches + {5'd0, expected[k] ^ data_word[k]};
    end

    assign history_live = pattern ? history != '0 : history[6:0] != '0;
    assign bits_sum     = {1'b0, bits} + 33'd32;
    assign errors_sum   = {1'b0, errors} + {27'd0, mismatches};

    // the register loads from the received bits until SYNC_WORDS words in a row follow the pattern,
    // then runs free, so each error is counted once
    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            history      <= '0;
            synced       <= 1'b0;
            good_words   <= '0;
            bad_words    <= '0;
            bits         <= '0;
            errors       <= '0;
            pattern_last <= 1'b0;
        end else if (enable) begin
            pattern_last <= pattern;
            if (clear || pattern != pattern_last) begin
                history    <= history_received;
                synced     <= 1'b0;
                good_words <= '0;
                bad_words  <= '0;
                if (clear) begin
                    bits   <= '0;
                    errors <= '0;
                end
            end else if (!synced) begin
                history <= history_received;
                if (mismatches == 0 && history_live) begin
                    good_words <= good_words + 3'd1;
                    if (good_words == 3'(SYNC_WORDS - 1)) begin
                        synced    <= 1'b1;
                        bad_words <= '0;
                    end
                end else begin
                    good_words <= '0;
                end
            end else begin
                history <= history_generated;
                bits    <= bits_sum[32] ? '1 : bits_sum[31:0];
                errors  <= errors_sum[32] ? '1 : errors_sum[31:0];
                if (mismatches >= 6'(LOSS_ERRORS)) begin
                    bad_words <= bad_words + 3'd1;
                    if (bad_words == 3'(LOSS_WORDS - 1)) begin
                        synced     <= 1'b0;
                        good_words <= '0;
                    end
                end else begin
                    bad_words <= '0;
                end
            end
        end
    end

endmodule
