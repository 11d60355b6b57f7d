module training_sequencer #(
    parameter int SETTLE  = 12,
    parameter int PULL_IN = 512
) (
    input  logic        clk1g,
    input  logic        reset,
    input  logic        enable,
    input  logic        start,
    input  logic        window_done,
    input  logic        locked,
    input  logic        dlev_settled,
    input  logic [31:0] lock_timeout_cycles,
    input  logic [31:0] dlev_timeout_cycles,
    input  logic [31:0] check_window,
    input  logic [15:0] low_limit,
    input  logic [15:0] least_samples,
    input  logic [4:0]  dlev_floor,
    input  logic [4:0]  dlev_code,
    input  logic [5:0]  ones,
    input  logic [5:0]  ones_low,
    output logic        busy,
    output logic        trained,
    output logic        lock_timeout,
    output logic        dlev_timeout,
    output logic        check_failed,
    output logic        restart,
    output logic        window_restart,
    output logic        cdr_run,
    output logic        cdr_hold,
    output logic        cdr_pull_in,
    output logic        dlev_run,
    output logic        dlev_half,
    output logic [15:0] check_low,
    output logic [15:0] check_ones,
    output logic [15:0] check_zeros
);

    typedef enum logic [2:0] {
        IDLE, ADAPT, CHECK_SETTLE, CHECK_COUNT, CHECK_RESUME, TRACK, STOPPED
    } state_type;

    state_type   state;
    logic [31:0] elapsed;
    logic [31:0] state_cycles;
    logic        ever_locked;
    logic        passed;
    logic        in_check;
    logic        pass_now;
    logic        new_window;
    logic [15:0] low_next, ones_next, zeros_next;
    logic [16:0] low_sum, ones_sum, zeros_sum;

    assign in_check = state == CHECK_SETTLE || state == CHECK_COUNT || state == CHECK_RESUME;

    assign low_sum    = {1'b0, check_low} + {11'd0, ones_low};
    assign ones_sum   = {1'b0, check_ones} + {11'd0, ones};
    assign zeros_sum  = {1'b0, check_zeros} + {11'd0, 6'd32 - ones};
    assign low_next   = low_sum[16] ? 16'hFFFF : low_sum[15:0];
    assign ones_next  = ones_sum[16] ? 16'hFFFF : ones_sum[15:0];
    assign zeros_next = zeros_sum[16] ? 16'hFFFF : zeros_sum[15:0];

    assign pass_now = low_next <= low_limit && ones_next >= least_samples && zeros_next >= least_samples
                      && dlev_code >= dlev_floor && dlev_code != 5'd0 && dlev_code != 5'd31;

    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            state          <= IDLE;
            elapsed        <= '0;
            state_cycles   <= '0;
            ever_locked    <= 1'b0;
            passed         <= 1'b0;
            trained        <= 1'b0;
            lock_timeout   <= 1'b0;
            dlev_timeout   <= 1'b0;
            check_failed   <= 1'b0;
            restart        <= 1'b0;
            new_window     <= 1'b0;
            check_low      <= '0;
            check_ones     <= '0;
            check_zeros    <= '0;
        end else if (enable) begin
            restart        <= 1'b0;
            new_window     <= 1'b0;
            if (elapsed != '1) elapsed <= elapsed + 32'd1;
            if (state_cycles != '1) state_cycles <= state_cycles + 32'd1;

            if (start) begin
                state          <= ADAPT;
                elapsed        <= '0;
                ever_locked    <= 1'b0;
                trained        <= 1'b0;
                lock_timeout   <= 1'b0;
                dlev_timeout   <= 1'b0;
                check_failed   <= 1'b0;
                restart        <= 1'b1;
                new_window     <= 1'b1;
            end else if ((state == ADAPT || in_check) && elapsed >= dlev_timeout_cycles) begin
                state        <= STOPPED;
                dlev_timeout <= 1'b1;
            end else if (state == ADAPT && !ever_locked && elapsed >= lock_timeout_cycles) begin
                state        <= STOPPED;
                lock_timeout <= 1'b1;
            end else begin
                case (state)
                    ADAPT: begin
                        if (window_done && locked) ever_locked <= 1'b1;
                        if (window_done && locked && dlev_settled) begin
                            state        <= CHECK_SETTLE;
                            state_cycles <= '0;
                        end
                    end

                    CHECK_SETTLE: begin
                        if (state_cycles >= 32'(SETTLE - 1)) begin
                            state        <= CHECK_COUNT;
                            state_cycles <= '0;
                            check_low    <= '0;
                            check_ones   <= '0;
                            check_zeros  <= '0;
                        end
                    end

                    // counts up to check_window words, one at least
                    CHECK_COUNT: begin
                        check_low   <= low_next;
                        check_ones  <= ones_next;
                        check_zeros <= zeros_next;
                        if (state_cycles + 32'd1 >= check_window) begin
                            state        <= CHECK_RESUME;
                            state_cycles <= '0;
                            passed       <= pass_now;
                        end
                    end

                    CHECK_RESUME: begin
                        if (state_cycles >= 32'(SETTLE - 1)) begin
                            if (passed) begin
                                state        <= TRACK;
                                trained      <= 1'b1;
                                check_failed <= 1'b0;
                            end else begin
                                state          <= ADAPT;
                                check_failed   <= 1'b1;
                                new_window     <= 1'b1;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // pull-in covers the restart cycle and the next PULL_IN phase updates, and no lock window is judged in it
    assign cdr_pull_in    = state == ADAPT && elapsed <= 32'(PULL_IN);
    assign window_restart = new_window || cdr_pull_in;

    assign busy      = state == ADAPT || in_check;
    assign cdr_run   = state == ADAPT || in_check || state == TRACK;
    assign cdr_hold  = in_check;
    assign dlev_run  = state == ADAPT || state == TRACK;
    assign dlev_half = state == CHECK_SETTLE || state == CHECK_COUNT;

endmodule
