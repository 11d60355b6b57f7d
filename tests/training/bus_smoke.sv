module bus_smoke;

    logic        clk1g = 1'b0;
    logic        rst = 1'b1;
    logic        lock_fault = 1'b0;
    string       mode = "all";
    int          tracking_words = 1000;
    real         levels_mv [32];
    logic        psel, penable, pwrite, pready, done, failed;
    logic [7:0]  paddr;
    logic [31:0] pwdata, prdata;
    int          counts_read, accesses;

    initial begin
        for (int code = 0; code < 32; code++) levels_mv[code] = 1.8 * (-80.0 + 160.0 * code / 31.0);
        if ($test$plusargs("lock_fault")) lock_fault = 1'b1;
        void'($value$plusargs("mode=%s", mode));
        #2500 rst = 1'b0;
    end

    always #500 clk1g = !clk1g;

    fake_registers registers (.*);
    bus_master master (.*);

    always @(posedge clk1g) begin
        if (done) begin
            $display("smoke: counts_read = %0d", counts_read);
            $display("smoke: accesses = %0d", accesses);
            if (failed) $fatal(1, "training refused");
            $finish;
        end
    end

    initial begin
        #400000000;
        $fatal(1, "training did not finish in 400 us");
    end

endmodule
