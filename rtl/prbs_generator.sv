module prbs_generator (
    input  logic        pattern,
    input  logic [30:0] history,
    output logic [31:0] word,
    output logic [30:0] history_next
);

    logic [62:0] sequence7, sequence31;

    // history[0] is the latest bit, word[0] the earliest new bit
    always_comb begin
        for (int i = 0; i < 31; i++) begin
            sequence7[i]  = history[30 - i];
            sequence31[i] = history[30 - i];
        end
        for (int j = 31; j < 63; j++) begin
            sequence7[j]  = sequence7[j - 7] ^ sequence7[j - 6];
            sequence31[j] = sequence31[j - 31] ^ sequence31[j - 28];
        end
        for (int j = 0; j < 32; j++) word[j] = pattern ? sequence31[31 + j] : sequence7[31 + j];
        for (int i = 0; i < 31; i++) history_next[i] = pattern ? sequence31[62 - i] : sequence7[62 - i];
    end

endmodule
