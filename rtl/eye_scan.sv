module eye_scan #(
    parameter int         SETTLE      = 12,
    parameter logic [5:0] IDLE_OFFSET = 6'd60,
    parameter logic [4:0] IDLE_LEVEL  = 5'd16
) (
    input  logic        clk1g,
    input  logic        reset,
    input  logic        enable,
    input  logic        start,
    input  logic        count_read,
    input  logic [31:0] words,
    input  logic [31:0] timeout_cycles,
    input  logic [5:0]  pi_code,
    input  logic [4:0]  monitor_ones,
    output logic [5:0]  mon_code,
    output logic [4:0]  mlev,
    output logic        busy,
    output logic        ready,
    output logic        timed_out,
    output logic        done,
    output logic [5:0]  point_step,
    output logic [4:0]  point_level,
    output logic [31:0] count
);

    typedef enum logic [1:0] {IDLE, SETTLE_POINT, COUNT_POINT, WAIT_READ} state_type;

    state_type   state;
    logic [5:0]  step;
    logic [4:0]  level;
    logic [31:0] state_cycles;
    logic [31:0] total;
    logic [31:0] total_next;

    assign total_next = total + {27'd0, monitor_ones};

    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            state        <= IDLE;
            step         <= '0;
            level        <= '0;
            state_cycles <= '0;
            total        <= '0;
            ready        <= 1'b0;
            timed_out    <= 1'b0;
            done         <= 1'b0;
            point_step   <= '0;
            point_level  <= '0;
            count        <= '0;
            mon_code     <= IDLE_OFFSET;
            mlev         <= IDLE_LEVEL;
        end else if (enable) begin
            mon_code <= pi_code + (state == IDLE ? IDLE_OFFSET : step);
            mlev     <= state == IDLE ? IDLE_LEVEL : level;
            if (state_cycles != '1) state_cycles <= state_cycles + 32'd1;

            if (start) begin
                state        <= SETTLE_POINT;
                step         <= '0;
                level        <= '0;
                state_cycles <= '0;
                ready        <= 1'b0;
                timed_out    <= 1'b0;
                done         <= 1'b0;
            end else begin
                case (state)
                    // mlev and mon_code change in the first cycle, then the DAC and the pipeline settle
                    SETTLE_POINT: begin
                        if (state_cycles >= 32'(SETTLE)) begin
                            state        <= COUNT_POINT;
                            state_cycles <= '0;
                            total        <= '0;
                        end
                    end

                    COUNT_POINT: begin
                        total <= total_next;
                        if (state_cycles + 32'd1 >= words) begin
                            state        <= WAIT_READ;
                            state_cycles <= '0;
                            count        <= total_next;
                            point_step   <= step;
                            point_level  <= level;
                            ready        <= 1'b1;
                        end
                    end

                    WAIT_READ: begin
                        if (count_read) begin
                            ready        <= 1'b0;
                            state_cycles <= '0;
                            level        <= level + 5'd1;
                            if (level == 5'd31) step <= step + 6'd1;
                            if (level == 5'd31 && step == 6'd63) begin
                                state <= IDLE;
                                done  <= 1'b1;
                            end else begin
                                state <= SETTLE_POINT;
                            end
                        end else if (state_cycles + 32'd1 >= timeout_cycles) begin
                            state     <= IDLE;
                            ready     <= 1'b0;
                            timed_out <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    assign busy = state != IDLE;

endmodule
