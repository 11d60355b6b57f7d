module lock_detector #(
    parameter int WINDOW        = 256,
    parameter int SETTLED_RANGE = 2
) (
    input  logic        clk1g,
    input  logic        reset,
    input  logic        enable,
    input  logic        restart,
    input  logic        vote_up,
    input  logic        vote_down,
    input  logic [4:0]  dlev_code,
    input  logic [15:0] largest_imbalance,
    input  logic [15:0] least_votes,
    input  logic [15:0] longest_run,
    output logic        window_done,
    output logic        locked,
    output logic        dlev_settled
);

    logic [15:0]        cycle;
    logic [15:0]        votes;
    logic signed [16:0] balance;
    logic [4:0]         lowest, highest;
    logic [15:0]        votes_next;
    logic signed [16:0] balance_next;
    logic [4:0]         lowest_next, highest_next;
    logic [16:0]        magnitude;
    logic               run_up;
    logic [15:0]        run, longest;
    logic [15:0]        run_next, longest_next;

    always_comb begin
        votes_next   = votes + {15'd0, vote_up | vote_down};
        balance_next = balance + (vote_up ? 17'sd1 : 17'sd0) - (vote_down ? 17'sd1 : 17'sd0);
        lowest_next  = dlev_code < lowest ? dlev_code : lowest;
        highest_next = dlev_code > highest ? dlev_code : highest;
        magnitude    = balance_next < 0 ? 17'(-balance_next) : 17'(balance_next);

        // a cycle without a net vote ends the run, as does a vote of the other sign
        run_next = '0;
        if (vote_up || vote_down) run_next = run != '0 && run_up == vote_up ? run + {15'd0, run != '1} : 16'd1;
        longest_next = run_next > longest ? run_next : longest;
    end

    // window verdicts
    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            cycle        <= '0;
            votes        <= '0;
            balance      <= '0;
            lowest       <= 5'd31;
            highest      <= 5'd0;
            window_done  <= 1'b0;
            locked       <= 1'b0;
            dlev_settled <= 1'b0;
            run_up       <= 1'b0;
            run          <= '0;
            longest      <= '0;
        end else if (enable) begin
            window_done <= 1'b0;
            run_up      <= vote_up;
            run         <= restart ? '0 : run_next;
            if (restart || cycle == 16'(WINDOW - 1)) begin
                cycle   <= '0;
                votes   <= '0;
                balance <= '0;
                lowest  <= 5'd31;
                highest <= 5'd0;
                longest <= '0;
            end else begin
                cycle   <= cycle + 16'd1;
                votes   <= votes_next;
                balance <= balance_next;
                lowest  <= lowest_next;
                highest <= highest_next;
                longest <= longest_next;
            end

            if (restart) begin
                locked       <= 1'b0;
                dlev_settled <= 1'b0;
            end else if (cycle == 16'(WINDOW - 1)) begin
                window_done  <= 1'b1;
                locked       <= votes_next >= least_votes && magnitude <= {1'b0, largest_imbalance}
                                && longest_next <= longest_run;
                dlev_settled <= highest_next - lowest_next <= 5'(SETTLED_RANGE);
            end
        end
    end

endmodule
