module fake_registers (
    input  logic        clk1g,
    input  logic        rst,
    input  logic        lock_fault,
    input  real         levels_mv [32],
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output int          counts_read,
    output int          accesses
);

    localparam int TRAIN_CYCLES = 700;
    localparam int SCAN_WORDS = 16;
    localparam int SAMPLES = 16 * SCAN_WORDS;

    logic        enable;
    logic [31:0] cycles;
    logic [31:0] lock_timeout, dlev_timeout;
    logic        training, trained, lock_flag;
    logic [31:0] training_start;
    logic        scanning, scan_done;
    int          position;
    logic [31:0] point_start;
    logic        clearing;
    logic [31:0] bits;

    function automatic int count_at(int point);
        int  phase = point / 32;
        real level = levels_mv[point % 32];
        bit  open_phase = phase >= 58 || phase <= 6 || (phase >= 27 && phase <= 35);

        if (open_phase) return level < -50.0 ? SAMPLES : level < 60.0 ? SAMPLES / 2 : 0;
        if (level <= -100.0) return SAMPLES;
        if (level >= 100.0) return 0;
        return int'($rtoi(SAMPLES * (100.0 - level) / 200.0));
    endfunction

    wire ready_now = scanning && !scan_done && cycles - point_start >= SCAN_WORDS;
    wire [31:0] status = {21'd0, 1'b0, 1'b1, 1'b1, scan_done, 1'b0, ready_now,
                          scanning && !scan_done, 1'b0, lock_flag, trained, training};

    assign pready = psel && penable && enable;

    always_comb begin
        case (paddr)
            8'h00: prdata = 32'h52450001;
            8'h04: prdata = '0;
            8'h08: prdata = status;
            8'h0C: prdata = 32'h05132125;
            8'h10: prdata = 32'd4;
            8'h14: prdata = lock_timeout;
            8'h18: prdata = dlev_timeout;
            8'h1C: prdata = SCAN_WORDS;
            8'h20: prdata = 100000;
            8'h24: prdata = {19'd0, 5'(position % 32), 2'd0, 6'(position / 32)};
            8'h28: prdata = count_at(position);
            8'h2C: prdata = bits;
            8'h30: prdata = 0;
            8'h34: prdata = cycles;
            8'h38: prdata = -32'sd77;
            default: prdata = 32'hDEADBEEF;
        endcase
    end

    always_ff @(posedge clk1g or posedge rst) begin
        if (rst) enable <= 1'b0;
        else enable <= !enable;
    end

    always_ff @(posedge clk1g or posedge rst) begin
        if (rst) begin
            cycles         <= '0;
            lock_timeout   <= 4000;
            dlev_timeout   <= 5000;
            training       <= 1'b0;
            trained        <= 1'b0;
            lock_flag      <= 1'b0;
            training_start <= '0;
            scanning       <= 1'b0;
            scan_done      <= 1'b0;
            position       <= 0;
            point_start    <= '0;
            clearing       <= 1'b0;
            bits           <= 32'd5000000;
            counts_read    <= 0;
            accesses       <= 0;
        end else if (enable) begin
            cycles <= cycles + 1;
            bits   <= clearing ? 0 : bits + 32;
            clearing <= 1'b0;

            if (training && cycles - training_start >= (lock_fault ? lock_timeout : TRAIN_CYCLES)) begin
                training  <= 1'b0;
                trained   <= !lock_fault;
                lock_flag <= lock_fault;
            end

            if (psel && penable) begin
                accesses <= accesses + 1;
                if (pwrite) begin
                    case (paddr)
                        8'h04: begin
                            if (pwdata[0]) begin
                                training       <= 1'b1;
                                training_start <= cycles;
                            end
                            if (pwdata[1]) begin
                                scanning    <= 1'b1;
                                position    <= 0;
                                point_start <= cycles;
                            end
                            if (pwdata[3]) clearing <= 1'b1;
                        end
                        8'h14: lock_timeout <= pwdata;
                        8'h18: dlev_timeout <= pwdata;
                        default: ;
                    endcase
                end else if (paddr == 8'h28 && ready_now) begin
                    counts_read <= counts_read + 1;
                    position    <= position + 1;
                    point_start <= cycles;
                    if (position == 2047) scan_done <= 1'b1;
                end
            end
        end
    end

endmodule
