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
  string trace_file;
  string scan_file;
  longint trace_cycles = 6000;
  int trace_handle = 0;
  int scan_handle = 0;
  int scan_phase;
  int scan_level;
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

  // optional loop trace, one line a clk1g cycle from the reset release
  always @(posedge clk1g)
    if (trace_handle != 0 && cycles < trace_cycles)
      $fwrite(trace_handle, "%0d %.1f %0d %0d %0d %0d %0d %0d %0d %0d\n", cycles, $realtime, pi_code, dlev,
              logic_block.status[STATUS_TRAIN_BUSY], logic_block.status[STATUS_LOCKED],
              logic_block.status[STATUS_TRAINED], logic_block.status[STATUS_CHECK_FAILED],
              logic_block.status[STATUS_LOCK_TIMEOUT], logic_block.status[STATUS_DLEV_TIMEOUT]);

  // optional scan counts, as the training program reads them
  always @(posedge clk1g)
    if (scan_handle != 0 && psel && penable && pready && !pwrite) begin
      if (paddr == REGISTER_SCAN_POINT) begin
        scan_phase = int'(prdata[SCAN_POINT_PHASE_SHIFT +: SCAN_POINT_PHASE_WIDTH]);
        scan_level = int'(prdata[SCAN_POINT_LEVEL_SHIFT +: SCAN_POINT_LEVEL_WIDTH]);
      end else if (paddr == REGISTER_SCAN_COUNT) begin
        $fwrite(scan_handle, "%0d %0d %.4f %0d\n", scan_phase, scan_level, levels_mv[scan_level], prdata);
      end
    end

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "lane_tb: no +params=FILE");
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("tracking_words=%d", tracking_words));
    void'($value$plusargs("longest_cycles=%d", longest_cycles));
    settings = new(params_file);
    if ($value$plusargs("trace=%s", trace_file)) begin
      void'($value$plusargs("trace_cycles=%d", trace_cycles));
      trace_handle = $fopen(trace_file, "w");
      if (trace_handle == 0) $fatal(1, "lane_tb: cannot write %s", trace_file);
      $fwrite(trace_handle, "cycle time_ps pi_code dlev train_busy locked trained check_failed lock_timeout dlev_timeout\n");
    end
    if ($value$plusargs("scan=%s", scan_file)) begin
      scan_handle = $fopen(scan_file, "w");
      if (scan_handle == 0) $fatal(1, "lane_tb: cannot write %s", scan_file);
      $fwrite(scan_handle, "phase_step level_code level_mv count\n");
    end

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
    if (trace_handle != 0) $fclose(trace_handle);
    if (scan_handle != 0) $fclose(scan_handle);
    // A refusal is a result that the bench reads from the log, so only a violation ends in $fatal.
    if (monitor.violations != 0) $fatal(1, "lane_tb: the loop monitor found %0d violations", monitor.violations);
    $finish;
  end

endmodule
