`timescale 1ps / 1fs

module logic_tb;
  import model_parameters::*;
  import random_source::*;
  import reumon_registers_pkg::*;

  // the training code's own time-outs, so the direct cases train as the program does
  localparam int LOCK_TIMEOUT_CYCLES = 2000;
  localparam int DLEV_TIMEOUT_CYCLES = 4900;
  localparam int TRAIN_WAIT_CYCLES = 5900;

  logic model_rst = 1'b0;
  logic logic_rst = 1'b0;
  logic program_rst;
  logic clk1g;
  logic [15:0] model_data, model_err, data, err;
  logic [7:0] model_mon, mon;
  logic [15:0] flip = '0;
  logic [5:0] pi_code, mon_code;
  logic [4:0] dlev, mlev;
  logic [2:0] boost;

  logic psel, penable, pwrite, pready;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;
  logic program_psel, program_penable, program_pwrite;
  logic [7:0] program_paddr;
  logic [31:0] program_pwdata;
  logic direct_psel = 1'b0;
  logic direct_penable = 1'b0;
  logic direct_pwrite = 1'b0;
  logic [7:0] direct_paddr = '0;
  logic [31:0] direct_pwdata = '0;
  logic use_program = 1'b0;
  logic done, failed;
  logic trained = 1'b0;
  bit program_refused = 0;

  string case_name = "";
  string params_file;
  string mode = "train";
  int tracking_words = 4096;
  int minimum_bits = 100000;
  int hold_words = -1;
  int late_release = 0;
  int pattern = 7;
  int injected_words = 8192;
  longint longest_cycles = 400000;
  real dither_limit_codes = 4.0;
  real levels_mv[32];
  parameters settings;
  int failures = 0;

  // bus record, filled on every completed access whoever drives the bus
  longint edges = 0;
  longint completions = 0;
  longint completion_edge = 0;
  logic [31:0] completion_data = '0;
  logic completion_enabled = 1'b0;
  int unenabled_completions = 0;
  logic [31:0] last_read[256];
  bit read_seen[256];
  logic [31:0] last_cycles = '0;
  logic [31:0] train_start_cycles = '0;
  logic [31:0] train_end_cycles = '0;
  logic [31:0] final_status = '0;
  int training_phase = 0;
  bit busy_seen = 0;
  bit trained_ever = 0;
  longint first_enabled_edge = -1;
  int checks_run = 0;

  slice_model model (
    .rst(model_rst), .boost, .pi_code, .mon_code, .dlev, .mlev, .clk1g,
    .data(model_data), .err(model_err), .mon(model_mon)
  );

  reumon_logic logic_block (
    .clk1g, .rst(logic_rst), .data, .err, .mon, .pi_code, .mon_code, .dlev, .mlev, .boost,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready
  );

  assign program_rst = logic_rst || !use_program;

  bus_master master (
    .clk1g, .rst(program_rst), .mode, .tracking_words, .levels_mv,
    .psel(program_psel), .penable(program_penable), .pwrite(program_pwrite), .paddr(program_paddr),
    .pwdata(program_pwdata), .prdata, .pready, .done, .failed
  );

  loop_monitor monitor (
    .clk1g, .rst(logic_rst), .trained, .pi_code, .mon_code, .dlev, .mlev, .lock_offset_ps(model.lock_offset_ps)
  );

  // bus from the training program or from the tasks below
  assign psel = use_program ? program_psel : direct_psel;
  assign penable = use_program ? program_penable : direct_penable;
  assign pwrite = use_program ? program_pwrite : direct_pwrite;
  assign paddr = use_program ? program_paddr : direct_paddr;
  assign pwdata = use_program ? program_pwdata : direct_pwdata;

  // words between model and logic, held constant or with chosen bits flipped
  always_comb begin
    data = model_data ^ flip;
    err = model_err;
    mon = model_mon;
    if (hold_words == 0) begin
      data = '0;
      err = '0;
      mon = '0;
    end else if (hold_words == 1) begin
      data = '1;
      err = '1;
      mon = '1;
    end
  end

  function automatic void fail(string message);
    failures++;
    $display("logic_tb: failed: %s", message);
  endfunction

  function automatic void figure(string name, string value);
    $display("logic_tb: %s = %s", name, value);
  endfunction

  // the enable is read as it stands before each rising edge, so an edge counts as enabled when the
  // 500 MHz registers update on it
  always @(posedge clk1g) begin
    edges <= edges + 1;
    if (!logic_rst && logic_block.enable && first_enabled_edge < 0) first_enabled_edge <= edges;
    if (psel && penable && pready) begin
      completions <= completions + 1;
      completion_edge <= edges;
      completion_data <= prdata;
      completion_enabled <= logic_block.enable;
      if (!logic_block.enable) unenabled_completions <= unenabled_completions + 1;
      if (pwrite) begin
        if (paddr == REGISTER_CONTROL && pwdata[0]) begin
          train_start_cycles <= last_cycles;
          training_phase <= 1;
          busy_seen <= 0;
        end
      end else begin
        last_read[paddr] <= prdata;
        read_seen[paddr] <= 1;
        if (paddr == REGISTER_CYCLES) begin
          last_cycles <= prdata;
          if (training_phase == 2) begin
            train_end_cycles <= prdata;
            training_phase <= 3;
          end
        end
        if (paddr == REGISTER_STATUS) begin
          if (prdata[STATUS_TRAINED]) trained_ever <= 1;
          if (training_phase == 1 && prdata[STATUS_TRAIN_BUSY]) busy_seen <= 1;
          if (training_phase == 1 && !prdata[STATUS_TRAIN_BUSY] && busy_seen) begin
            final_status <= prdata;
            training_phase <= 2;
            if (prdata[STATUS_TRAINED]) trained <= 1'b1;
          end
        end
      end
    end
  end

  // open-eye checks, each of which moves the error slicers to half of dLev
  always @(posedge logic_block.dlev_half) checks_run++;

  // an access is driven from falling edges, half a cycle away from the edges that sample it. Phase 0 or 1
  // waits for a setup edge whose enable has that value, and -1 takes the next edge.
  task automatic access(input bit write, input logic [7:0] address, input logic [31:0] value, input int phase,
                        output logic [31:0] read_data, output longint setup_edge);
    longint target;
    @(negedge clk1g);
    if (phase >= 0)
      while (logic_block.enable !== phase[0]) @(negedge clk1g);
    direct_psel = 1'b1;
    direct_penable = 1'b0;
    direct_pwrite = write;
    direct_paddr = address;
    direct_pwdata = value;
    setup_edge = edges;
    target = completions + 1;
    @(negedge clk1g);
    direct_penable = 1'b1;
    while (completions < target) begin
      @(negedge clk1g);
      if (edges - setup_edge > 8) begin
        fail($sformatf("no pready within 8 cycles for the access to 0x%02x", address));
        break;
      end
    end
    read_data = completion_data;
    direct_psel = 1'b0;
    direct_penable = 1'b0;
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] value);
    longint setup_edge;
    access(1'b0, address, 32'd0, -1, value, setup_edge);
  endtask

  task automatic write(input logic [7:0] address, input logic [31:0] value);
    logic [31:0] ignored;
    longint setup_edge;
    access(1'b1, address, value, -1, ignored, setup_edge);
  endtask

  function automatic logic [31:0] pattern_bit();
    return pattern == 31 ? 32'h4 : 32'h0;
  endfunction

  // the training program's register sequence, from the tb
  task automatic train_directly();
    logic [31:0] status, now, start;
    write(REGISTER_LOCK_TIMEOUT, LOCK_TIMEOUT_CYCLES);
    write(REGISTER_DLEV_TIMEOUT, DLEV_TIMEOUT_CYCLES);
    read(REGISTER_CYCLES, start);
    write(REGISTER_CONTROL, pattern_bit() | 32'h1);
    forever begin
      read(REGISTER_STATUS, status);
      read(REGISTER_CYCLES, now);
      if (training_phase == 3) break;
      if (now - start > TRAIN_WAIT_CYCLES) begin
        fail($sformatf("training still running %0d cycles after train_start", now - start));
        break;
      end
    end
  endtask

  task automatic run_program();
    use_program = 1'b1;
    wait (done);
    @(negedge clk1g);
    program_refused = failed;
    figure("program", program_refused ? "refused" : "done");
    use_program = 1'b0;
  endtask

  function automatic real train_us();
    return (train_end_cycles - train_start_cycles) * 2.0 / 1000.0;
  endfunction

  function automatic void training_figures();
    figure("training_ended", training_phase == 3 ? "1" : "0");
    figure("train_us", $sformatf("%0.3f", training_phase == 3 ? train_us() : -1.0));
    figure("trained", $sformatf("%0d", final_status[STATUS_TRAINED]));
    figure("lock_timeout", $sformatf("%0d", final_status[STATUS_LOCK_TIMEOUT]));
    figure("dlev_timeout", $sformatf("%0d", final_status[STATUS_DLEV_TIMEOUT]));
    figure("check_failed", $sformatf("%0d", final_status[STATUS_CHECK_FAILED]));
    figure("checks_run", $sformatf("%0d", checks_run));
    figure("trained_ever", $sformatf("%0d", trained_ever));
  endfunction

  // lock and tracking through the training program
  task automatic case_lock();
    logic [31:0] bits, errors, status;
    run_program();
    training_figures();
    if (program_refused) fail("the training program refused");
    if (training_phase != 3 || !final_status[STATUS_TRAINED]) fail("training did not end trained");
    else if (train_us() > 10.0) fail($sformatf("training took %0.3f us, more than 10 us", train_us()));
    bits = read_seen[REGISTER_PRBS_BITS] ? last_read[REGISTER_PRBS_BITS] : 0;
    errors = read_seen[REGISTER_PRBS_ERRORS] ? last_read[REGISTER_PRBS_ERRORS] : 0;
    status = read_seen[REGISTER_STATUS] ? last_read[REGISTER_STATUS] : 0;
    figure("bits", $sformatf("%0d", bits));
    figure("errors", read_seen[REGISTER_PRBS_ERRORS] ? $sformatf("%0d", errors) : "unread");
    figure("checker_synced", $sformatf("%0d", status[STATUS_CHECKER_SYNCED]));
    figure("dither_codes", $sformatf("%0.3f", monitor.worst_dither));
    figure("dither_limit_codes", $sformatf("%0.3f", monitor.dither_limit_codes));
    figure("dither_samples", $sformatf("%0d", monitor.trained_samples));
    figure("lock_to_centre_ps", $sformatf("%0.3f", monitor.offset_count > 0 ? monitor.offset_sum / monitor.offset_count : 0.0));
    figure("cdr_integral", $sformatf("%0d", read_seen[REGISTER_CDR_INTEGRAL] ? $signed(last_read[REGISTER_CDR_INTEGRAL]) : 0));
    if (bits < minimum_bits) fail($sformatf("%0d bits tracked, fewer than %0d", bits, minimum_bits));
    if (!read_seen[REGISTER_PRBS_ERRORS]) fail("the error count was never read");
    else if (errors != 0) fail($sformatf("%0d errors while tracking", errors));
    if (!status[STATUS_CHECKER_SYNCED]) fail("the checker was not synchronised after tracking");
    if (monitor.trained_samples < 2 * monitor.WINDOW) fail("too few trained cycles to measure the dither");
    if (monitor.worst_dither > dither_limit_codes)
      fail($sformatf("pi_code dither %0.3f codes peak to peak, above %0.3f", monitor.worst_dither, dither_limit_codes));
    if (monitor.violations != 0) fail($sformatf("the loop monitor found %0d violations", monitor.violations));
  endtask

  // training that must end in a time-out flag and never in trained, the lossy channel on the dLev
  // time-out and a held word on either flag
  task automatic case_timeout(bit dlev_only);
    logic [31:0] status;
    run_program();
    read(REGISTER_STATUS, status);
    training_figures();
    if (training_phase != 3) fail("training did not end");
    if (trained_ever || status[STATUS_TRAINED]) fail("trained was set");
    if (dlev_only && !final_status[STATUS_DLEV_TIMEOUT]) fail("training did not end on the dLev time-out");
    if (!dlev_only && !final_status[STATUS_DLEV_TIMEOUT] && !final_status[STATUS_LOCK_TIMEOUT])
      fail("training ended with no time-out flag");
    if (!program_refused) fail("the training program did not refuse");
  endtask

  function automatic int field(logic [31:0] value, int shift, int width);
    return int'((value >> shift) & ((32'd1 << width) - 32'd1));
  endfunction

  // the open-eye check on the nominal channel
  task automatic case_check();
    logic [31:0] status, low, samples, limits, floor, codes;
    int low_count, low_limit, ones, zeros, least_samples, dlev_code, dlev_floor;
    run_program();
    training_figures();
    read(REGISTER_STATUS, status);
    read(REGISTER_CHECK_LOW, low);
    read(REGISTER_CHECK_SAMPLES, samples);
    read(REGISTER_CHECK_LIMITS, limits);
    read(REGISTER_DLEV_FLOOR, floor);
    read(REGISTER_CODES, codes);
    low_count = field(low, CHECK_LOW_COUNT_SHIFT, CHECK_LOW_COUNT_WIDTH);
    low_limit = field(limits, CHECK_LIMITS_LOW_LIMIT_SHIFT, CHECK_LIMITS_LOW_LIMIT_WIDTH);
    least_samples = field(limits, CHECK_LIMITS_LEAST_SAMPLES_SHIFT, CHECK_LIMITS_LEAST_SAMPLES_WIDTH);
    ones = field(samples, CHECK_SAMPLES_ONES_SHIFT, CHECK_SAMPLES_ONES_WIDTH);
    zeros = field(samples, CHECK_SAMPLES_ZEROS_SHIFT, CHECK_SAMPLES_ZEROS_WIDTH);
    dlev_code = field(codes, CODES_DLEV_SHIFT, CODES_DLEV_WIDTH);
    dlev_floor = field(floor, DLEV_FLOOR_CODE_SHIFT, DLEV_FLOOR_CODE_WIDTH);
    figure("check_low", $sformatf("%0d", low_count));
    figure("check_low_limit", $sformatf("%0d", low_limit));
    figure("check_ones", $sformatf("%0d", ones));
    figure("check_zeros", $sformatf("%0d", zeros));
    figure("check_least_samples", $sformatf("%0d", least_samples));
    figure("dlev_code", $sformatf("%0d", dlev_code));
    if (program_refused) fail("the training program refused");
    if (!status[STATUS_TRAINED]) fail("not trained");
    if (status[STATUS_CHECK_FAILED]) fail("check_failed is set");
    if (low_count > low_limit) fail($sformatf("CHECK_LOW %0d above the limit %0d", low_count, low_limit));
    if (ones < least_samples || zeros < least_samples) fail("too few ones or zeros in the check window");
    if (dlev_code < dlev_floor || dlev_code == 0 || dlev_code == 31)
      fail($sformatf("dLev code %0d below the floor %0d or at a rail", dlev_code, dlev_floor));
  endtask

  // each open-eye check as the sequencer judges it when its window ends, the dLev code held through it
  bit judging_checks = 0;
  int checks_judged = 0;
  int checks_otherwise_failed = 0;
  int checks_at_floor = 0;
  int last_check_code = -1;
  bit watching_codes = 0;
  int highest_code = -1;
  int judged_low_limit, judged_least_samples, judged_floor;

  always @(posedge clk1g)
    if (watching_codes && int'(logic_block.dlev_code) > highest_code) highest_code = int'(logic_block.dlev_code);

  always @(negedge logic_block.dlev_half) begin
    int code;
    #1;
    code = int'(logic_block.dlev_code);
    last_check_code = code;
    if (judging_checks) begin
      checks_judged++;
      if (int'(logic_block.check_low) > judged_low_limit || int'(logic_block.check_ones) < judged_least_samples
          || int'(logic_block.check_zeros) < judged_least_samples || code == 0 || code == 31)
        checks_otherwise_failed++;
      if (code >= judged_floor) checks_at_floor++;
      $display("logic_tb: check %0d judged with code %0d, %0d low, %0d ones, %0d zeros", checks_judged, code,
               logic_block.check_low, logic_block.check_ones, logic_block.check_zeros);
    end
  end

  // DLEV_FLOOR one code above every code that the dLev loop took from the check that a first training passed
  // through the tracking after it, then a second training, whose checks must all miss on the floor alone
  // and end in the dLev time-out
  task automatic case_floor();
    logic [31:0] limits, readback, status;
    int floor;
    train_directly();
    if (!final_status[STATUS_TRAINED]) fail("the first training did not end trained");
    highest_code = last_check_code;
    watching_codes = 1;
    repeat (2 * tracking_words) @(posedge clk1g);
    watching_codes = 0;

    floor = highest_code + 1;
    figure("dlev_code_passed", $sformatf("%0d", last_check_code));
    figure("dlev_code_highest", $sformatf("%0d", highest_code));
    figure("dlev_floor", $sformatf("%0d", floor));
    if (last_check_code < 0 || floor > 31) fail($sformatf("no floor lies above the highest code %0d", highest_code));
    write(REGISTER_DLEV_FLOOR, 32'(floor) << DLEV_FLOOR_CODE_SHIFT);
    read(REGISTER_DLEV_FLOOR, readback);
    if (field(readback, DLEV_FLOOR_CODE_SHIFT, DLEV_FLOOR_CODE_WIDTH) != floor)
      fail($sformatf("DLEV_FLOOR reads 0x%08x after writing %0d", readback, floor));
    read(REGISTER_CHECK_LIMITS, limits);
    judged_low_limit = field(limits, CHECK_LIMITS_LOW_LIMIT_SHIFT, CHECK_LIMITS_LOW_LIMIT_WIDTH);
    judged_least_samples = field(limits, CHECK_LIMITS_LEAST_SAMPLES_SHIFT, CHECK_LIMITS_LEAST_SAMPLES_WIDTH);
    judged_floor = floor;

    // the loop monitor judges tracking, not the pull-in of a second training
    trained = 1'b0;
    trained_ever = 0;
    judging_checks = 1;
    train_directly();
    judging_checks = 0;
    read(REGISTER_STATUS, status);
    training_figures();
    figure("checks_judged", $sformatf("%0d", checks_judged));
    figure("checks_otherwise_failed", $sformatf("%0d", checks_otherwise_failed));
    figure("checks_at_floor", $sformatf("%0d", checks_at_floor));
    if (training_phase != 3) fail("the second training did not end");
    if (trained_ever || status[STATUS_TRAINED]) fail("trained was set with the floor above the adapted code");
    if (!final_status[STATUS_CHECK_FAILED]) fail("check_failed was not set");
    if (!final_status[STATUS_DLEV_TIMEOUT]) fail("training did not end on the dLev time-out");
    if (checks_judged == 0) fail("no open-eye check ran");
    if (checks_otherwise_failed != 0) fail($sformatf("%0d checks missed a condition besides the floor", checks_otherwise_failed));
    if (checks_at_floor != 0) fail($sformatf("%0d checks ran with the code at or above the floor", checks_at_floor));
  endtask

  task automatic expect_access(string what, int phase, longint setup_edge);
    longint latency;
    latency = completion_edge - setup_edge;
    if (!completion_enabled) fail($sformatf("%s completed on an edge whose enable was low", what));
    if (latency != (phase == 1 ? 2 : 1))
      fail($sformatf("%s started on phase %0d completed %0d edges after its setup edge", what, phase, latency));
  endtask

  // register accesses started on both phases of the enable
  task automatic case_registers();
    logic [7:0] addresses[$] = '{REGISTER_BOOST, REGISTER_LOCK_TIMEOUT, REGISTER_DLEV_TIMEOUT, REGISTER_SCAN_TIMEOUT, REGISTER_CHECK_WINDOW, REGISTER_CHECK_LIMITS,
                                 REGISTER_DLEV_FLOOR, REGISTER_FORCE, REGISTER_LOCK_LIMITS};
    logic [31:0] masks[$] = '{32'h7, 32'hFFFFFFFF, 32'hFFFFFFFF, 32'hFFFFFFFF, 32'hFFFFFFFF, 32'hFFFFFFFF,
                              32'h1F, 32'h001F003F, 32'hFFFFFFFF};
    logic [31:0] value, readback, first, second, status, point, count;
    longint setup_edge, first_edge;
    int value_errors, cycle_errors, point_errors, reads, point_reads;
    generator values;
    values = new(1, 9);
    value_errors = 0;
    cycle_errors = 0;
    point_errors = 0;
    reads = 0;

    // ID and write-then-read on both phases
    for (int phase = 0; phase < 2; phase++) begin
      access(1'b0, REGISTER_ID, 0, phase, value, setup_edge);
      expect_access("ID read", phase, setup_edge);
      if (value != 32'h52450001) begin
        value_errors++;
        fail($sformatf("ID reads 0x%08x on phase %0d", value, phase));
      end
      foreach (addresses[index]) begin
        value = 32'(values.next()) & masks[index];
        access(1'b1, addresses[index], value, phase, readback, setup_edge);
        expect_access($sformatf("write of 0x%02x", addresses[index]), phase, setup_edge);
        access(1'b0, addresses[index], 0, 1 - phase, readback, setup_edge);
        expect_access($sformatf("read of 0x%02x", addresses[index]), 1 - phase, setup_edge);
        reads++;
        if (readback != value) begin
          value_errors++;
          fail($sformatf("0x%02x written with 0x%08x on phase %0d reads 0x%08x", addresses[index], value, phase, readback));
        end
      end
    end

    // CYCLES read in every pair of phases must advance by one for every two edges
    for (int pair = 0; pair < 4; pair++) begin
      access(1'b0, REGISTER_CYCLES, 0, pair / 2, first, setup_edge);
      first_edge = completion_edge;
      access(1'b0, REGISTER_CYCLES, 0, pair % 2, second, setup_edge);
      if (2 * longint'(second - first) != completion_edge - first_edge) begin
        cycle_errors++;
        fail($sformatf("CYCLES moved %0d between reads %0d edges apart (phases %0d, %0d)", second - first,
                       completion_edge - first_edge, pair / 2, pair % 2));
      end
    end

    // every scan point read exactly once, with the accesses on alternating phases
    write(REGISTER_SCAN_WORDS, 0);
    write(REGISTER_SCAN_TIMEOUT, 100000);
    point_reads = 0;
    for (int start_phase = 0; start_phase < 2; start_phase++) begin
      access(1'b1, REGISTER_CONTROL, 32'h2, start_phase, readback, setup_edge);
      expect_access("scan_start", start_phase, setup_edge);
      for (int index = 0; index < 64; index++) begin
        int polls;
        polls = 0;
        do begin
          access(1'b0, REGISTER_STATUS, 0, (index + polls) % 2, status, setup_edge);
          polls++;
        end while (!status[STATUS_SCAN_READY] && !status[STATUS_SCAN_TIMEOUT] && polls < 200);
        if (!status[STATUS_SCAN_READY]) begin
          point_errors++;
          fail($sformatf("scan point %0d not ready (status 0x%03x)", index, status[10:0]));
          break;
        end
        access(1'b0, REGISTER_SCAN_POINT, 0, index % 2, point, setup_edge);
        access(1'b0, REGISTER_SCAN_COUNT, 0, (index / 2) % 2, count, setup_edge);
        expect_access("SCAN_COUNT read", (index / 2) % 2, setup_edge);
        point_reads++;
        if (point[5:0] != 6'(index / 32) || point[12:8] != 5'(index % 32)) begin
          point_errors++;
          fail($sformatf("scan point %0d read as phase step %0d level %0d", index, point[5:0], point[12:8]));
        end
        if (count > 16) begin
          point_errors++;
          fail($sformatf("scan point %0d counts %0d ones in one word of 16 samples", index, count));
        end
      end
    end

    figure("register_reads", $sformatf("%0d", reads));
    figure("value_errors", $sformatf("%0d", value_errors));
    figure("cycles_errors", $sformatf("%0d", cycle_errors));
    figure("scan_points_read", $sformatf("%0d", point_reads));
    figure("scan_point_errors", $sformatf("%0d", point_errors));
    figure("unenabled_completions", $sformatf("%0d", unenabled_completions));
    if (unenabled_completions != 0) fail($sformatf("%0d accesses completed on edges whose enable was low", unenabled_completions));
  endtask

  task automatic track_directly(int bits_wanted, output logic [31:0] bits, output logic [31:0] errors,
                                output logic [31:0] status);
    logic [31:0] start, now;
    read(REGISTER_CYCLES, start);
    write(REGISTER_CONTROL, pattern_bit() | 32'h8);
    do begin
      read(REGISTER_PRBS_BITS, bits);
      read(REGISTER_CYCLES, now);
    end while ((bits < bits_wanted || bits > (now - start + 2) * 32) && now - start < bits_wanted / 32 + 10000);
    read(REGISTER_PRBS_ERRORS, errors);
    read(REGISTER_STATUS, status);
  endtask

  // PRBS checker after a reset released on either phase of the toggle
  task automatic case_prbs();
    logic [31:0] bits, errors, status;
    if (pattern == 31) write(REGISTER_CONTROL, pattern_bit());
    train_directly();
    training_figures();
    track_directly(minimum_bits, bits, errors, status);
    figure("enable_parity", $sformatf("%0d", first_enabled_edge % 2));
    figure("bits", $sformatf("%0d", bits));
    figure("errors", $sformatf("%0d", errors));
    figure("checker_synced", $sformatf("%0d", status[STATUS_CHECKER_SYNCED]));
    if (!final_status[STATUS_TRAINED]) fail("training did not end trained");
    if (!status[STATUS_CHECKER_SYNCED]) fail("the checker is not synchronised");
    if (bits < minimum_bits) fail($sformatf("%0d bits checked, fewer than %0d", bits, minimum_bits));
    if (errors != 0) fail($sformatf("%0d errors", errors));
  endtask

  // errors injected after sync, counted exactly. At most three flips a demux word keep a checker word
  // under the eight errors that drop sync.
  task automatic case_inject();
    logic [31:0] bits, errors, earlier, status;
    longint injected;
    generator chooser;
    chooser = new(1, 10);
    write(REGISTER_CONTROL, pattern_bit());
    train_directly();
    training_figures();
    track_directly(4096, bits, earlier, status);
    if (!status[STATUS_CHECKER_SYNCED]) fail("the checker is not synchronised before the injection");

    injected = 0;
    for (int word = 0; word < injected_words; word++) begin
      logic [15:0] mask;
      @(negedge clk1g);
      mask = '0;
      if (chooser.next() % 4 == 0) begin
        int flips;
        flips = 1 + int'(chooser.next() % 3);
        while ($countones(mask) < flips) mask[chooser.next() % 16] = 1'b1;
      end
      flip = mask;
      injected += $countones(mask);
    end
    @(negedge clk1g);
    flip = '0;
    repeat (16) @(negedge clk1g);
    read(REGISTER_PRBS_ERRORS, errors);
    read(REGISTER_PRBS_BITS, bits);
    read(REGISTER_STATUS, status);
    figure("injected", $sformatf("%0d", injected));
    figure("errors_before", $sformatf("%0d", earlier));
    figure("errors", $sformatf("%0d", errors));
    figure("bits", $sformatf("%0d", bits));
    figure("checker_synced", $sformatf("%0d", status[STATUS_CHECKER_SYNCED]));
    if (!final_status[STATUS_TRAINED]) fail("training did not end trained");
    if (!status[STATUS_CHECKER_SYNCED]) fail("the checker lost sync");
    if (longint'(errors) - longint'(earlier) != injected)
      fail($sformatf("%0d errors counted for %0d injected", longint'(errors) - longint'(earlier), injected));
  endtask

  always @(posedge clk1g)
    if (edges >= longest_cycles) begin
      fail($sformatf("the case had not ended after %0d clk1g cycles", edges));
      finish_case();
    end

  function automatic void finish_case();
    figure("cycles", $sformatf("%0d", edges));
    figure("failures", $sformatf("%0d", failures));
    figure("result", failures == 0 ? "PASS" : "FAIL");
    if (failures != 0) $fatal(1, "logic_tb: case %s failed %0d checks", case_name, failures);
    $finish;
  endfunction

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(2, "logic_tb: no +case=NAME");
    if (!$value$plusargs("params=%s", params_file)) $fatal(2, "logic_tb: no +params=FILE");
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("tracking_words=%d", tracking_words));
    void'($value$plusargs("minimum_bits=%d", minimum_bits));
    void'($value$plusargs("hold_words=%d", hold_words));
    void'($value$plusargs("late_release=%d", late_release));
    void'($value$plusargs("pattern=%d", pattern));
    void'($value$plusargs("injected_words=%d", injected_words));
    void'($value$plusargs("longest_cycles=%d", longest_cycles));
    void'($value$plusargs("dither_limit_codes=%f", dither_limit_codes));
    settings = new(params_file);
    foreach (levels_mv[code]) levels_mv[code] = settings.monitor_gain * settings.mlev_mv[code];
    figure("case", case_name);

    // a rising edge at 1 ps sets every asynchronous reset, and a late release lets the model's first clk1g edge pass
    #1;
    model_rst = 1'b1;
    logic_rst = 1'b1;
    #20000;
    model_rst = 1'b0;
    if (late_release != 0) begin
      @(posedge clk1g);
      #100;
    end
    logic_rst = 1'b0;

    // direct accesses wait for the synchroniser to release the enable
    wait (first_enabled_edge >= 0);

    case (case_name)
      "lock": case_lock();
      "lossy": case_timeout(1'b1);
      "held": case_timeout(1'b0);
      "check": case_check();
      "floor": case_floor();
      "registers": case_registers();
      "prbs": case_prbs();
      "inject": case_inject();
      default: fail($sformatf("unknown case %s", case_name));
    endcase
    finish_case();
  end

endmodule
