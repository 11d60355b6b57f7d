module sample_counts (
    input  logic        clk1g,
    input  logic        reset,
    input  logic        enable,
    input  logic [31:0] data_word,
    input  logic [31:0] error_word,
    input  logic [15:0] monitor_word,
    output logic        level_up,
    output logic        level_down,
    output logic [5:0]  ones,
    output logic [5:0]  ones_low,
    output logic [4:0]  monitor_ones
);

    logic [5:0] above, below, total;
    logic [4:0] monitor_total;

    // d = 1 samples split by the error slicer
    always_comb begin
        above = '0;
        below = '0;
        total = '0;
        monitor_total = '0;
        for (int k = 0; k < 32; k++) begin
            total = total + {5'd0, data_word[k]};
            above = above + {5'd0, data_word[k] & error_word[k]};
            below = below + {5'd0, data_word[k] & ~error_word[k]};
        end
        for (int k = 0; k < 16; k++) monitor_total = monitor_total + {4'd0, monitor_word[k]};
    end

    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            level_up     <= 1'b0;
            level_down   <= 1'b0;
            ones         <= '0;
            ones_low     <= '0;
            monitor_ones <= '0;
        end else if (enable) begin
            level_up     <= above > below;
            level_down   <= below > above;
            ones         <= total;
            ones_low     <= below;
            monitor_ones <= monitor_total;
        end
    end

endmodule
