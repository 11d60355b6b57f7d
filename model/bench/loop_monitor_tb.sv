`timescale 1ps / 1fs

module loop_monitor_tb;
  logic clk1g = 1'b0;
  logic rst = 1'b1;
  logic trained = 1'b0;
  logic [5:0] pi_code = '0;
  logic [5:0] mon_code = '0;
  logic [4:0] dlev = 5'd19;
  logic [4:0] mlev = 5'd16;
  real lock_offset_ps = -6.5;
  real ramp = 0.0;
  real dither = 0.0;
  real dither_late = -1.0;
  int rail = 0;
  real phase;

  loop_monitor monitor (.*);

  always #500 clk1g = !clk1g;

  // pi_code moves by ramp codes a 500 MHz cycle with a square dither of the given height, which
  // can change halfway, and the codes change every second clk1g edge as the logic's do
  initial begin
    void'($value$plusargs("ramp=%f", ramp));
    void'($value$plusargs("dither=%f", dither));
    void'($value$plusargs("dither_late=%f", dither_late));
    void'($value$plusargs("rail=%d", rail));
    phase = 62.0;
    pi_code = 6'd62;
    repeat (4) @(posedge clk1g);
    rst = 1'b0;
    trained = 1'b1;
    for (int cycle = 0; cycle < 6000; cycle++) begin
      @(posedge clk1g);
      @(posedge clk1g);
      phase += ramp;
      pi_code <= 6'(int'($floor(phase + ((cycle / 3) % 2 ? dither : 0.0))) & 63);
      if (cycle == 3000 && rail != 0) dlev <= 5'd31;
      if (cycle == 3000 && dither_late >= 0.0) dither = dither_late;
    end
    monitor.summary();
    $finish;
  end
endmodule
