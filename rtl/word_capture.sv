module word_capture (
    input  logic        clk1g,
    input  logic        reset,
    input  logic        enable,
    input  logic [31:0] data_pair,
    input  logic [31:0] error_pair,
    input  logic [15:0] monitor_pair,
    input  logic        data_input_first,
    output logic [31:0] data_word,
    output logic [31:0] error_word,
    output logic [15:0] monitor_word,
    output logic        previous_last,
    output logic        next_first
);

    // next_first is bit 0 of the demux word at the pair's input, which the next enabled word starts with
    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            data_word     <= '0;
            error_word    <= '0;
            monitor_word  <= '0;
            previous_last <= 1'b0;
            next_first    <= 1'b0;
        end else if (enable) begin
            data_word     <= data_pair;
            error_word    <= error_pair;
            monitor_word  <= monitor_pair;
            previous_last <= data_word[31];
            next_first    <= data_input_first;
        end
    end

endmodule
