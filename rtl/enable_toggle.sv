module enable_toggle (
    input  logic clk1g,
    input  logic reset,
    output logic enable
);

    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) enable <= 1'b0;
        else enable <= ~enable;
    end

endmodule
