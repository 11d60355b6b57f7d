module bus_master (
    input  logic        clk1g,
    input  logic        rst,
    input  string       mode,
    input  int          tracking_words,
    input  real         levels_mv [32],
    output logic        psel,
    output logic        penable,
    output logic        pwrite,
    output logic [7:0]  paddr,
    output logic [31:0] pwdata,
    input  logic [31:0] prdata,
    input  logic        pready,
    output logic        done,
    output logic        failed
);

    import "DPI-C" function int bus_next(output int write, output int address, output int wdata);
    import "DPI-C" function void bus_complete(input int rdata);
    import "DPI-C" function void training_setup(input string mode, input int tracking_words);
    import "DPI-C" function void training_level(input int code, input real level_mv);

    logic set_up;

    // the levels are read on the first edge after reset, so the model has filled them by then
    always_ff @(posedge clk1g or posedge rst) begin
        if (rst) begin
            psel    <= 1'b0;
            penable <= 1'b0;
            pwrite  <= 1'b0;
            paddr   <= '0;
            pwdata  <= '0;
            done    <= 1'b0;
            failed  <= 1'b0;
            set_up  <= 1'b0;
        end else if (!set_up) begin
            for (int code = 0; code < 32; code++) training_level(code, levels_mv[code]);
            training_setup(mode, tracking_words);
            set_up <= 1'b1;
        end else if (psel && !penable) begin
            penable <= 1'b1;
        end else if (psel && penable) begin
            if (pready) begin
                bus_complete(prdata);
                psel    <= 1'b0;
                penable <= 1'b0;
            end
        end else if (!done) begin
            int write, address, wdata, outcome;

            outcome = bus_next(write, address, wdata);
            if (outcome == 1) begin
                if (address[31:8] != 0) $error("bus_master: address 0x%08x is outside the register block", address);
                psel   <= 1'b1;
                pwrite <= write != 0;
                paddr  <= address[7:0];
                pwdata <= wdata;
            end else begin
                done   <= 1'b1;
                failed <= outcome != 0;
            end
        end
    end

endmodule
