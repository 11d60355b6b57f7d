module bus_port (
    input  logic        clk1g,
    input  logic        reset,
    input  logic        enable,
    input  logic        psel,
    input  logic        penable,
    input  logic [31:0] read_data,
    output logic        pready,
    output logic [31:0] prdata
);

    logic selected;

    // prdata is registered on every edge from the address, and pready waits for an edge with psel seen,
    // so the data shown with pready always belongs to the address of this access
    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            selected <= 1'b0;
            prdata   <= '0;
        end else begin
            selected <= psel;
            prdata   <= read_data;
        end
    end

    assign pready = psel && penable && enable && selected;

endmodule
