module register_block
    import reumon_registers_pkg::*;
(
    input  logic              clk1g,
    input  logic              reset,
    input  logic              enable,
    input  logic              access,
    input  logic              pwrite,
    input  logic [7:0]        paddr,
    input  logic [31:0]       pwdata,
    output logic [31:0]       read_data,
    output logic              count_read,

    output logic              train_start,
    output logic              scan_start,
    output logic              checker_clear,
    output logic              pattern,
    output logic              force_codes,
    output logic [2:0]        boost,
    output logic [31:0]       lock_timeout_cycles,
    output logic [31:0]       dlev_timeout_cycles,
    output logic [31:0]       scan_words,
    output logic [31:0]       scan_timeout_cycles,
    output logic [31:0]       check_window,
    output logic [15:0]       low_limit,
    output logic [15:0]       least_samples,
    output logic [4:0]        dlev_floor,
    output logic [5:0]        force_pi,
    output logic [4:0]        force_dlev,
    output logic [15:0]       largest_imbalance,
    output logic [15:0]       least_votes,
    output logic [15:0]       longest_run,

    input  logic [31:0]       status,
    input  logic [5:0]        pi_code,
    input  logic [5:0]        mon_code,
    input  logic [4:0]        dlev,
    input  logic [4:0]        mlev,
    input  logic [5:0]        point_step,
    input  logic [4:0]        point_level,
    input  logic [31:0]       scan_count,
    input  logic [31:0]       prbs_bits,
    input  logic [31:0]       prbs_errors,
    input  logic signed [12:0] integral,
    input  logic [15:0]       check_low,
    input  logic [15:0]       check_ones,
    input  logic [15:0]       check_zeros
);

    logic [31:0] cycles;
    logic        write;

    assign write      = access && pwrite;
    assign count_read = access && !pwrite && paddr == REGISTER_SCAN_COUNT;

    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            cycles              <= '0;
            train_start         <= 1'b0;
            scan_start          <= 1'b0;
            checker_clear       <= 1'b0;
            pattern             <= 1'b0;
            force_codes         <= 1'b0;
            boost               <= 3'd4;
            lock_timeout_cycles <= 32'd4000;
            dlev_timeout_cycles <= 32'd5000;
            scan_words          <= 32'd16;
            scan_timeout_cycles <= 32'd100000;
            check_window        <= 32'd256;
            low_limit           <= 16'd4;
            least_samples       <= 16'd1024;
            dlev_floor          <= 5'd7;
            force_pi            <= '0;
            force_dlev          <= 5'd16;
            largest_imbalance   <= 16'd32;
            least_votes         <= 16'd64;
            longest_run         <= 16'd32;
        end else if (enable) begin
            cycles        <= cycles + 32'd1;
            train_start   <= 1'b0;
            scan_start    <= 1'b0;
            checker_clear <= 1'b0;
            if (write) begin
                case (paddr)
                    REGISTER_CONTROL: begin
                        train_start   <= pwdata[CONTROL_TRAIN_START];
                        scan_start    <= pwdata[CONTROL_SCAN_START];
                        pattern       <= pwdata[CONTROL_PATTERN];
                        checker_clear <= pwdata[CONTROL_CHECKER_CLEAR];
                        force_codes   <= pwdata[CONTROL_FORCE];
                    end
                    REGISTER_BOOST:        boost <= pwdata[BOOST_CODE_SHIFT +: BOOST_CODE_WIDTH];
                    REGISTER_LOCK_TIMEOUT: lock_timeout_cycles <= pwdata;
                    REGISTER_DLEV_TIMEOUT: dlev_timeout_cycles <= pwdata;
                    REGISTER_SCAN_WORDS:   scan_words <= pwdata;
                    REGISTER_SCAN_TIMEOUT: scan_timeout_cycles <= pwdata;
                    REGISTER_CHECK_WINDOW: check_window <= pwdata;
                    REGISTER_CHECK_LIMITS: begin
                        low_limit     <= pwdata[CHECK_LIMITS_LOW_LIMIT_SHIFT +: CHECK_LIMITS_LOW_LIMIT_WIDTH];
                        least_samples <= pwdata[CHECK_LIMITS_LEAST_SAMPLES_SHIFT +: CHECK_LIMITS_LEAST_SAMPLES_WIDTH];
                    end
                    REGISTER_DLEV_FLOOR:   dlev_floor <= pwdata[DLEV_FLOOR_CODE_SHIFT +: DLEV_FLOOR_CODE_WIDTH];
                    REGISTER_FORCE: begin
                        force_pi   <= pwdata[FORCE_PI_SHIFT +: FORCE_PI_WIDTH];
                        force_dlev <= pwdata[FORCE_DLEV_SHIFT +: FORCE_DLEV_WIDTH];
                    end
                    REGISTER_LOCK_LIMITS: begin
                        largest_imbalance <= pwdata[LOCK_LIMITS_IMBALANCE_SHIFT +: LOCK_LIMITS_IMBALANCE_WIDTH];
                        least_votes       <= pwdata[LOCK_LIMITS_VOTES_SHIFT +: LOCK_LIMITS_VOTES_WIDTH];
                    end
                    REGISTER_LOCK_RUN:     longest_run <= pwdata[LOCK_RUN_LONGEST_SHIFT +: LOCK_RUN_LONGEST_WIDTH];
                    default: ;
                endcase
            end
        end
    end

    // bits outside every field read as 0
    always_comb begin
        read_data = '0;
        case (paddr)
            REGISTER_ID:            read_data = REUMON_ID;
            REGISTER_CONTROL: begin
                read_data[CONTROL_PATTERN] = pattern;
                read_data[CONTROL_FORCE]   = force_codes;
            end
            REGISTER_STATUS:        read_data = status;
            REGISTER_CODES: begin
                read_data[CODES_PI_SHIFT +: CODES_PI_WIDTH]     = pi_code;
                read_data[CODES_MON_SHIFT +: CODES_MON_WIDTH]   = mon_code;
                read_data[CODES_DLEV_SHIFT +: CODES_DLEV_WIDTH] = dlev;
                read_data[CODES_MLEV_SHIFT +: CODES_MLEV_WIDTH] = mlev;
            end
            REGISTER_BOOST:         read_data[BOOST_CODE_SHIFT +: BOOST_CODE_WIDTH] = boost;
            REGISTER_LOCK_TIMEOUT:  read_data = lock_timeout_cycles;
            REGISTER_DLEV_TIMEOUT:  read_data = dlev_timeout_cycles;
            REGISTER_SCAN_WORDS:    read_data = scan_words;
            REGISTER_SCAN_TIMEOUT:  read_data = scan_timeout_cycles;
            REGISTER_SCAN_POINT: begin
                read_data[SCAN_POINT_PHASE_SHIFT +: SCAN_POINT_PHASE_WIDTH] = point_step;
                read_data[SCAN_POINT_LEVEL_SHIFT +: SCAN_POINT_LEVEL_WIDTH] = point_level;
            end
            REGISTER_SCAN_COUNT:    read_data = scan_count;
            REGISTER_PRBS_BITS:     read_data = prbs_bits;
            REGISTER_PRBS_ERRORS:   read_data = prbs_errors;
            REGISTER_CYCLES:        read_data = cycles;
            REGISTER_CDR_INTEGRAL:  read_data = 32'(integral);
            REGISTER_CHECK_WINDOW:  read_data = check_window;
            REGISTER_CHECK_LIMITS: begin
                read_data[CHECK_LIMITS_LOW_LIMIT_SHIFT +: CHECK_LIMITS_LOW_LIMIT_WIDTH]         = low_limit;
                read_data[CHECK_LIMITS_LEAST_SAMPLES_SHIFT +: CHECK_LIMITS_LEAST_SAMPLES_WIDTH] = least_samples;
            end
            REGISTER_DLEV_FLOOR:    read_data[DLEV_FLOOR_CODE_SHIFT +: DLEV_FLOOR_CODE_WIDTH] = dlev_floor;
            REGISTER_FORCE: begin
                read_data[FORCE_PI_SHIFT +: FORCE_PI_WIDTH]     = force_pi;
                read_data[FORCE_DLEV_SHIFT +: FORCE_DLEV_WIDTH] = force_dlev;
            end
            REGISTER_LOCK_LIMITS: begin
                read_data[LOCK_LIMITS_IMBALANCE_SHIFT +: LOCK_LIMITS_IMBALANCE_WIDTH] = largest_imbalance;
                read_data[LOCK_LIMITS_VOTES_SHIFT +: LOCK_LIMITS_VOTES_WIDTH]         = least_votes;
            end
            REGISTER_CHECK_LOW:     read_data[CHECK_LOW_COUNT_SHIFT +: CHECK_LOW_COUNT_WIDTH] = check_low;
            REGISTER_CHECK_SAMPLES: begin
                read_data[CHECK_SAMPLES_ONES_SHIFT +: CHECK_SAMPLES_ONES_WIDTH]   = check_ones;
                read_data[CHECK_SAMPLES_ZEROS_SHIFT +: CHECK_SAMPLES_ZEROS_WIDTH] = check_zeros;
            end
            REGISTER_LOCK_RUN:      read_data[LOCK_RUN_LONGEST_SHIFT +: LOCK_RUN_LONGEST_WIDTH] = longest_run;
            default: ;
        endcase
    end

endmodule
