module register_block (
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

    input  logic [10:0]       status,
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

    localparam logic [7:0] ID            = 8'h00;
    localparam logic [7:0] CONTROL       = 8'h04;
    localparam logic [7:0] STATUS        = 8'h08;
    localparam logic [7:0] CODES         = 8'h0C;
    localparam logic [7:0] BOOST         = 8'h10;
    localparam logic [7:0] LOCK_TIMEOUT  = 8'h14;
    localparam logic [7:0] DLEV_TIMEOUT  = 8'h18;
    localparam logic [7:0] SCAN_WORDS    = 8'h1C;
    localparam logic [7:0] SCAN_TIMEOUT  = 8'h20;
    localparam logic [7:0] SCAN_POINT    = 8'h24;
    localparam logic [7:0] SCAN_COUNT    = 8'h28;
    localparam logic [7:0] PRBS_BITS     = 8'h2C;
    localparam logic [7:0] PRBS_ERRORS   = 8'h30;
    localparam logic [7:0] CYCLES        = 8'h34;
    localparam logic [7:0] CDR_INTEGRAL  = 8'h38;
    localparam logic [7:0] CHECK_WINDOW  = 8'h3C;
    localparam logic [7:0] CHECK_LIMITS  = 8'h40;
    localparam logic [7:0] DLEV_FLOOR    = 8'h44;
    localparam logic [7:0] FORCE         = 8'h48;
    localparam logic [7:0] LOCK_LIMITS   = 8'h4C;
    localparam logic [7:0] CHECK_LOW     = 8'h50;
    localparam logic [7:0] CHECK_SAMPLES = 8'h54;
    localparam logic [7:0] LOCK_RUN      = 8'h58;

    logic [31:0] cycles;
    logic        write;

    assign write      = access && pwrite;
    assign count_read = access && !pwrite && paddr == SCAN_COUNT;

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
                    CONTROL: begin
                        train_start   <= pwdata[0];
                        scan_start    <= pwdata[1];
                        pattern       <= pwdata[2];
                        checker_clear <= pwdata[3];
                        force_codes   <= pwdata[4];
                    end
                    BOOST:        boost <= pwdata[2:0];
                    LOCK_TIMEOUT: lock_timeout_cycles <= pwdata;
                    DLEV_TIMEOUT: dlev_timeout_cycles <= pwdata;
                    SCAN_WORDS:   scan_words <= pwdata;
                    SCAN_TIMEOUT: scan_timeout_cycles <= pwdata;
                    CHECK_WINDOW: check_window <= pwdata;
                    CHECK_LIMITS: begin
                        low_limit     <= pwdata[15:0];
                        least_samples <= pwdata[31:16];
                    end
                    DLEV_FLOOR:   dlev_floor <= pwdata[4:0];
                    FORCE: begin
                        force_pi   <= pwdata[5:0];
                        force_dlev <= pwdata[20:16];
                    end
                    LOCK_LIMITS: begin
                        largest_imbalance <= pwdata[15:0];
                        least_votes       <= pwdata[31:16];
                    end
                    LOCK_RUN:     longest_run <= pwdata[15:0];
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (paddr)
            ID:            read_data = 32'h52450001;
            CONTROL:       read_data = {27'd0, force_codes, 1'b0, pattern, 2'b00};
            STATUS:        read_data = {21'd0, status};
            CODES:         read_data = {3'd0, mlev, 3'd0, dlev, 2'd0, mon_code, 2'd0, pi_code};
            BOOST:         read_data = {29'd0, boost};
            LOCK_TIMEOUT:  read_data = lock_timeout_cycles;
            DLEV_TIMEOUT:  read_data = dlev_timeout_cycles;
            SCAN_WORDS:    read_data = scan_words;
            SCAN_TIMEOUT:  read_data = scan_timeout_cycles;
            SCAN_POINT:    read_data = {19'd0, point_level, 2'd0, point_step};
            SCAN_COUNT:    read_data = scan_count;
            PRBS_BITS:     read_data = prbs_bits;
            PRBS_ERRORS:   read_data = prbs_errors;
            CYCLES:        read_data = cycles;
            CDR_INTEGRAL:  read_data = 32'(integral);
            CHECK_WINDOW:  read_data = check_window;
            CHECK_LIMITS:  read_data = {least_samples, low_limit};
            DLEV_FLOOR:    read_data = {27'd0, dlev_floor};
            FORCE:         read_data = {11'd0, force_dlev, 10'd0, force_pi};
            LOCK_LIMITS:   read_data = {least_votes, largest_imbalance};
            CHECK_LOW:     read_data = {16'd0, check_low};
            CHECK_SAMPLES: read_data = {check_zeros, check_ones};
            LOCK_RUN:      read_data = {16'd0, longest_run};
            default:       read_data = '0;
        endcase
    end

endmodule
