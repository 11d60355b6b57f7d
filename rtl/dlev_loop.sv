module dlev_loop #(
    parameter logic [4:0] START    = 5'd16,
    parameter int         FRACTION = 4,
    parameter int         BLANK    = 8
) (
    input  logic       clk1g,
    input  logic       reset,
    input  logic       enable,
    input  logic       run,
    input  logic       half,
    input  logic       restart,
    input  logic       force_codes,
    input  logic [4:0] force_code,
    input  logic       level_up,
    input  logic       level_down,
    output logic [4:0] code,
    output logic [4:0] dlev
);

    localparam logic [FRACTION-1:0] MIDDLE = 1 << (FRACTION - 1);
    localparam logic [FRACTION-1:0] TOP    = '1;

    logic [FRACTION-1:0] fraction;
    logic [3:0]          blank;
    logic [4:0]          dlev_next;

    assign dlev_next = force_codes ? force_code : half ? {1'b0, code[4:1]} : code;

    // the DAC settles in about 1 ns and its new level takes about 6 enabled cycles to reach the votes,
    // so every change of the output discards the votes for BLANK cycles
    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            code     <= START;
            fraction <= MIDDLE;
            dlev     <= START;
            blank    <= '0;
        end else if (enable) begin
            dlev <= dlev_next;
            if (dlev_next != dlev) blank <= 4'(BLANK);
            else if (blank != 0) blank <= blank - 4'd1;

            if (restart) begin
                code     <= START;
                fraction <= MIDDLE;
            end else if (force_codes) begin
                code     <= force_code;
                fraction <= MIDDLE;
            end else if (run && !half && blank == 0 && dlev_next == dlev) begin
                if (level_up) begin
                    if (fraction != TOP) fraction <= fraction + 1'b1;
                    else if (code != 5'd31) begin
                        code     <= code + 5'd1;
                        fraction <= MIDDLE;
                    end
                end else if (level_down) begin
                    if (fraction != '0) fraction <= fraction - 1'b1;
                    else if (code != 5'd0) begin
                        code     <= code - 5'd1;
                        fraction <= MIDDLE;
                    end
                end
            end
        end
    end

endmodule
