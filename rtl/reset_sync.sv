module reset_sync (
    input  logic clk1g,
    input  logic rst,
    output logic reset
);

    logic [1:0] stages;

    always_ff @(posedge clk1g or posedge rst) begin
        if (rst) stages <= 2'b11;
        else stages <= {stages[0], 1'b0};
    end

    assign reset = stages[1];

endmodule
