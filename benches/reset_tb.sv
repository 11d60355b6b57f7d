`timescale 1ps / 1ps

module reset_tb;
    import reumon_registers_pkg::*;

    logic        clk1g = 1'b0;
    logic        rst = 1'b0;
    logic        running = 1'b0;
    logic [15:0] data = '0;
    logic [15:0] err = '0;
    logic [7:0]  mon = '0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    wire  [5:0]  pi_code, mon_code;
    wire  [4:0]  dlev, mlev;
    wire  [2:0]  boost;
    wire  [31:0] prdata;
    wire         pready;

    reumon_logic dut (.*);

    always #500 if (running) clk1g = ~clk1g;

    // an x or z in any bit makes the reduction x
    task automatic report_output(input string stage, input string name, input logic unknown);
        if (unknown) $display("output %s %s unknown", stage, name);
        else $display("output %s %s known", stage, name);
    endtask

    task automatic check(input string stage);
        report_output(stage, "pi_code", (^pi_code) === 1'bx);
        report_output(stage, "mon_code", (^mon_code) === 1'bx);
        report_output(stage, "dlev", (^dlev) === 1'bx);
        report_output(stage, "mlev", (^mlev) === 1'bx);
        report_output(stage, "boost", (^boost) === 1'bx);
        report_output(stage, "prdata", (^prdata) === 1'bx);
        report_output(stage, "pready", (^pready) === 1'bx);
    endtask

    // one read with psel high, driven from falling edges. pready and prdata are taken in the half cycle
    // before the rising edge that completes the access, as the master takes them, and %h prints an x or
    // z in any nibble that holds one.
    task automatic read_register(input logic [7:0] address);
        string ready;
        logic [31:0] value;
        ready = "low";
        value = 'z;
        @(negedge clk1g);
        psel = 1'b1;
        paddr = address;
        @(negedge clk1g);
        penable = 1'b1;
        for (int wait_cycles = 0; wait_cycles < 8; wait_cycles++) begin
            #1;
            if (pready !== 1'b0) begin
                ready = pready === 1'b1 ? "high" : "unknown";
                value = prdata;
                break;
            end
            @(negedge clk1g);
        end
        @(posedge clk1g);
        #100;
        psel = 1'b0;
        penable = 1'b0;
        $display("register 0x%02x pready %s prdata %h", address, ready, value);
    endtask

    // rst stops clk1g in the slice, so the first check sees no clock edge at all
    initial begin
        #1000 rst = 1'b1;
        #20000 check("held");
        rst = 1'b0;
        #3000 running = 1'b1;
        repeat (40) @(posedge clk1g);
        data = 16'hA5C3;
        err = 16'h0F0F;
        mon = 8'h5A;
        repeat (40) @(posedge clk1g);
        #100 check("released");

        // every register once, the map being dense up to its last register
        for (int address = 0; address <= REGISTER_LOCK_RUN; address += 4) read_register(8'(address));
        $display("reset test complete");
        $finish;
    end

endmodule
