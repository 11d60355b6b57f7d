module fake_registers
    import reumon_registers_pkg::*;
(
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
    logic [31:0] status;

    always_comb begin
        status = '0;
        status[STATUS_TRAIN_BUSY]     = training;
        status[STATUS_TRAINED]        = trained;
        status[STATUS_LOCK_TIMEOUT]   = lock_flag;
        status[STATUS_SCAN_BUSY]      = scanning && !scan_done;
        status[STATUS_SCAN_READY]     = ready_now;
        status[STATUS_SCAN_DONE]      = scan_done;
        status[STATUS_CHECKER_SYNCED] = 1'b1;
        status[STATUS_LOCKED]         = 1'b1;
    end

    assign pready = psel && penable && enable;

    always_comb begin
        case (paddr)
            REGISTER_ID: prdata = REUMON_ID;
            REGISTER_CONTROL: prdata = '0;
            REGISTER_STATUS: prdata = status;
            REGISTER_CODES: begin
                prdata = '0;
                prdata[CODES_PI_SHIFT +: CODES_PI_WIDTH]     = 6'd37;
                prdata[CODES_MON_SHIFT +: CODES_MON_WIDTH]   = 6'd33;
                prdata[CODES_DLEV_SHIFT +: CODES_DLEV_WIDTH] = 5'd19;
                prdata[CODES_MLEV_SHIFT +: CODES_MLEV_WIDTH] = 5'd5;
            end
            REGISTER_BOOST: prdata = 32'd4;
            REGISTER_LOCK_TIMEOUT: prdata = lock_timeout;
            REGISTER_DLEV_TIMEOUT: prdata = dlev_timeout;
            REGISTER_SCAN_WORDS: prdata = SCAN_WORDS;
            REGISTER_SCAN_TIMEOUT: prdata = 100000;
            REGISTER_SCAN_POINT: begin
                prdata = '0;
                prdata[SCAN_POINT_PHASE_SHIFT +: SCAN_POINT_PHASE_WIDTH] = 6'(position / 32);
                prdata[SCAN_POINT_LEVEL_SHIFT +: SCAN_POINT_LEVEL_WIDTH] = 5'(position % 32);
            end
            REGISTER_SCAN_COUNT: prdata = count_at(position);
            REGISTER_PRBS_BITS: prdata = bits;
            REGISTER_PRBS_ERRORS: prdata = 0;
            REGISTER_CYCLES: prdata = cycles;
            REGISTER_CDR_INTEGRAL: prdata = -32'sd77;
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
                        REGISTER_CONTROL: begin
                            if (pwdata[CONTROL_TRAIN_START]) begin
                                training       <= 1'b1;
                                training_start <= cycles;
                            end
                            if (pwdata[CONTROL_SCAN_START]) begin
                                scanning    <= 1'b1;
                                position    <= 0;
                                point_start <= cycles;
                            end
                            if (pwdata[CONTROL_CHECKER_CLEAR]) clearing <= 1'b1;
                        end
                        REGISTER_LOCK_TIMEOUT: lock_timeout <= pwdata;
                        REGISTER_DLEV_TIMEOUT: dlev_timeout <= pwdata;
                        default: ;
                    endcase
                end else if (paddr == REGISTER_SCAN_COUNT && ready_now) begin
                    counts_read <= counts_read + 1;
                    position    <= position + 1;
                    point_start <= cycles;
                    if (position == 2047) scan_done <= 1'b1;
                end
            end
        end
    end

endmodule
