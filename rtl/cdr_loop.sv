module cdr_loop #(
    parameter int FRACTION       = 11,
    parameter int PROPORTIONAL   = 256,
    parameter int PULL_IN_STEP   = 1024,
    parameter int INTEGRAL_LIMIT = 2097
) (
    input  logic              clk1g,
    input  logic              reset,
    input  logic              enable,
    input  logic              run,
    input  logic              hold,
    input  logic              pull_in,
    input  logic              restart,
    input  logic              force_codes,
    input  logic [5:0]        force_code,
    input  logic              vote_up,
    input  logic              vote_down,
    output logic [5:0]        code,
    output logic signed [12:0] integral
);

    localparam int WIDTH = 6 + FRACTION;

    logic [WIDTH-1:0]   phase;
    logic [WIDTH-1:0]   step;
    logic [WIDTH-1:0]   proportional;
    logic signed [13:0] integral_next;

    // proportional step of 1/8 code, 1/2 code in pull-in, the integral in 1/2048 code a cycle
    always_comb begin
        proportional = pull_in ? WIDTH'(PULL_IN_STEP) : WIDTH'(PROPORTIONAL);
        step = WIDTH'(signed'(integral));
        if (!hold && vote_up) step = step + proportional;
        if (!hold && vote_down) step = step - proportional;

        integral_next = 14'(integral);
        if (vote_up) integral_next = integral_next + 14'sd1;
        if (vote_down) integral_next = integral_next - 14'sd1;
        if (integral_next > 14'(INTEGRAL_LIMIT)) integral_next = 14'(INTEGRAL_LIMIT);
        if (integral_next < -14'(INTEGRAL_LIMIT)) integral_next = -14'(INTEGRAL_LIMIT);
    end

    // hold keeps the phase turning at the integral's rate, so a frequency offset is carried through the check
    always_ff @(posedge clk1g or posedge reset) begin
        if (reset) begin
            phase    <= WIDTH'(1) << (FRACTION - 1);
            integral <= '0;
        end else if (enable) begin
            if (force_codes) begin
                phase <= {force_code, 1'b1, {(FRACTION - 1){1'b0}}};
            end else if (restart) begin
                integral <= '0;
            end else if (run) begin
                phase <= phase + step;
                if (!hold) integral <= 13'(integral_next);
            end
        end
    end

    assign code = phase[WIDTH-1:FRACTION];

endmodule
