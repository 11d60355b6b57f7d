module word_pair (
    input  logic        clk1g,
    input  logic        reset,
    input  logic [15:0] data,
    input  logic [15:0] error,
    input  logic [7:0]  monitor,
    output logic [31:0] data_pair,
    output logic [31:0] error_pair,
    output logic [15:0] monitor_pair
);

    logic [15:0] data_older, data_newer, error_older, error_newer;
    logic [7:0]  monitor_older, monitor_newer;

    // shifts on every edge, so the earlier word sits in the low half whatever the enable's phase
    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            data_older    <= '0;
            data_newer    <= '0;
            error_older   <= '0;
            error_newer   <= '0;
            monitor_older <= '0;
            monitor_newer <= '0;
        end else begin
            data_older    <= data_newer;
            data_newer    <= data;
            error_older   <= error_newer;
            error_newer   <= error;
            monitor_older <= monitor_newer;
            monitor_newer <= monitor;
        end
    end

    assign data_pair    = {data_newer, data_older};
    assign error_pair   = {error_newer, error_older};
    assign monitor_pair = {monitor_newer, monitor_older};

endmodule
