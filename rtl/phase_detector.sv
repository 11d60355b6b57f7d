module phase_detector (
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    input  logic        previous_last,
    input  logic        next_first,
    output logic        vote_up,
    output logic        vote_down
);

    logic [33:0] extended;
    logic [5:0]  ups, downs;

    // sign-sign mueller-muller on d = 1 samples, extended[k] is d(k-1) and extended[k+2] is d(k+1)
    always_comb begin
        extended = {next_first, data_word, previous_last};
        ups = '0;
        downs = '0;
        for (int k = 0; k < 32; k++) begin
            if (data_word[k] && extended[k] != extended[k + 2]) begin
                if (error_word[k] == extended[k]) ups = ups + 6'd1;
                else downs = downs + 6'd1;
            end
        end
    end

    // left unregistered to save an enabled cycle of loop latency, the loop registers it two clk1g cycles later
    assign vote_up   = ups > downs;
    assign vote_down = downs > ups;

endmodule
