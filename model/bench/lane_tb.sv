`timescale 1ps / 1fs

module lane_tb;
  import model_parameters::*;
  import reumon_registers_pkg::*;

  logic rst = 1'b0;
  logic clk1g;
  logic [15:0] data;
  logic [15:0] err;
  logic [7:0] mon;
  logic [5:0] pi_code;
  logic [5:0] mon_code;
  logic [4:0] dlev;
  logic [4:0] mlev;
  logic [2:0] boost;
  logic psel, penable, pwrite, pready;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;
  logic done, failed;
  logic trained = 1'b0;

  string params_file;
  string mode = "all";
  int tracking_words = 8192;
  longint longest_cycles = 2000000;
  longint cycles = 0;
  real levels_mv[32];
  parameters settings;

  slice_model model (.*);

  reumon_logic logic_block (.*);

  bus_master master (.clk1g, .rst, .mode, .tracking_words, .levels_mv, .psel, .penable, .pwrite, .paddr, .pwdata,
                     .prdata, .pready, .done, .failed);

  loop_monitor monitor (.clk1g, .rst, .trained, .pi_code, .mon_code, .dlev, .mlev, .lock_offset_ps(model.lock_offset_ps));

  // Training is done for the monitor once the program reads STATUS with trained set and
  // train_busy clear, as it does before it goes on to tracking.
  always @(posedge clk1g)
    if (psel && penable && pready && !pwrite && paddr == REGISTER_STATUS && prdata[STATUS_TRAINED]
        && !prdata[STATUS_TRAIN_BUSY])
      trained <= 1'b1;

  always @(posedge clk1g) cycles <= cycles + 1;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "lane_tb: no +params=FILE");
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("tracking_words=%d", tracking_words));
    void'($value$plusargs("longest_cycles=%d", longest_cycles));
    settings = new(params_file);

    // monitor thresholds at the CTLE output for the scan
    foreach (levels_mv[code]) levels_mv[code] = settings.monitor_gain * settings.mlev_mv[code];

    // a rising edge at 1 ps sets every asynchronous reset, which a start at 1 would not
    #1 rst = 1'b1;
    #20000 rst = 1'b0;
    wait (done || cycles >= longest_cycles);
    if (!done) $fatal(1, "lane_tb: the training program had not finished after %0d clk1g cycles", cycles);
    if (failed) $display("lane_tb: training program refused after %0d clk1g cycles, %0d words sampled", cycles, model.words_sampled);
    else $display("lane_tb: training program done after %0d clk1g cycles, %0d words sampled", cycles, model.words_sampled);
    monitor.summary();
    if (failed) $fatal(1, "lane_tb: the training program refused");
    if (monitor.violations != 0) $fatal(1, "lane_tb: the loop monitor found %0d violations", monitor.violations);
    $finish;
  end

endmodule
