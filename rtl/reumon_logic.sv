module reumon_logic
    import reumon_registers_pkg::*;
(
    input  logic        clk1g,
    input  logic        rst,
    input  logic [15:0] data,
    input  logic [15:0] err,
    input  logic [7:0]  mon,
    output logic [5:0]  pi_code,
    output logic [5:0]  mon_code,
    output logic [4:0]  dlev,
    output logic [4:0]  mlev,
    output logic [2:0]  boost,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready
);

    logic        reset, enable;
    logic [31:0] data_pair, error_pair;
    logic [15:0] monitor_pair;
    logic [31:0] data_word, error_word;
    logic [15:0] monitor_word;
    logic        previous_last, next_first;
    logic        vote_up, vote_down, level_up, level_down;
    logic [5:0]  ones, ones_low;
    logic [4:0]  monitor_ones;
    logic [4:0]  dlev_code;
    logic signed [12:0] integral;

    logic        window_done, locked, dlev_settled;
    logic        train_busy, trained, lock_timeout, dlev_timeout, check_failed;
    logic        restart, window_restart, cdr_run, cdr_hold, cdr_pull_in, dlev_run, dlev_half;
    logic [15:0] check_low, check_ones, check_zeros;

    logic        scan_busy, scan_ready, scan_timeout, scan_done;
    logic [5:0]  point_step;
    logic [4:0]  point_level;
    logic [31:0] scan_count;

    logic        checker_synced;
    logic [31:0] prbs_bits, prbs_errors;

    logic [31:0] status;
    logic [31:0] read_data;
    logic        count_read;
    logic        train_start, scan_start, checker_clear, pattern, force_codes;
    logic [31:0] lock_timeout_cycles, dlev_timeout_cycles, scan_words, scan_timeout_cycles, check_window;
    logic [15:0] low_limit, least_samples, largest_imbalance, least_votes, longest_run;
    logic [4:0]  dlev_floor, force_dlev;
    logic [5:0]  force_pi;

    // a start still pending in the register block already reads as busy, with its old flags cleared
    always_comb begin
        status = '0;
        status[STATUS_TRAIN_BUSY]     = train_busy | train_start;
        status[STATUS_TRAINED]        = trained & ~train_start;
        status[STATUS_LOCK_TIMEOUT]   = lock_timeout & ~train_start;
        status[STATUS_DLEV_TIMEOUT]   = dlev_timeout & ~train_start;
        status[STATUS_SCAN_BUSY]      = scan_busy | scan_start;
        status[STATUS_SCAN_READY]     = scan_ready & ~scan_start;
        status[STATUS_SCAN_TIMEOUT]   = scan_timeout & ~scan_start;
        status[STATUS_SCAN_DONE]      = scan_done & ~scan_start;
        status[STATUS_CHECKER_SYNCED] = checker_synced & ~checker_clear;
        status[STATUS_LOCKED]         = locked & ~train_start;
        status[STATUS_CHECK_FAILED]   = check_failed & ~train_start;
    end

    // one-cycle side: reset release, enable, 1:2 stage and bus port

    reset_sync u_reset_sync (.clk1g, .rst, .reset);

    enable_toggle u_enable_toggle (.clk1g, .reset, .enable);

    word_pair u_word_pair (
        .clk1g, .reset, .data, .error(err), .monitor(mon),
        .data_pair, .error_pair, .monitor_pair
    );

    bus_port u_bus_port (
        .clk1g, .reset, .enable, .psel, .penable, .read_data, .pready, .prdata
    );

    // enabled side, every register below updates on enabled edges only

    word_capture u_word_capture (
        .clk1g, .reset, .enable, .data_pair, .error_pair, .monitor_pair,
        .data_input_first(data[0]),
        .data_word, .error_word, .monitor_word, .previous_last, .next_first
    );

    phase_detector u_phase_detector (
        .data_word, .error_word, .previous_last, .next_first,
        .vote_up, .vote_down
    );

    sample_counts u_sample_counts (
        .clk1g, .reset, .enable, .data_word, .error_word, .monitor_word,
        .level_up, .level_down, .ones, .ones_low, .monitor_ones
    );

    cdr_loop u_cdr_loop (
        .clk1g, .reset, .enable, .run(cdr_run), .hold(cdr_hold), .pull_in(cdr_pull_in), .restart,
        .force_codes, .force_code(force_pi), .vote_up, .vote_down,
        .code(pi_code), .integral
    );

    dlev_loop u_dlev_loop (
        .clk1g, .reset, .enable, .run(dlev_run), .half(dlev_half), .restart,
        .force_codes, .force_code(force_dlev), .level_up, .level_down,
        .code(dlev_code), .dlev
    );

    lock_detector u_lock_detector (
        .clk1g, .reset, .enable, .restart(window_restart), .vote_up, .vote_down,
        .dlev_code, .largest_imbalance, .least_votes, .longest_run,
        .window_done, .locked, .dlev_settled
    );

    training_sequencer u_training_sequencer (
        .clk1g, .reset, .enable, .start(train_start), .window_done, .locked, .dlev_settled,
        .lock_timeout_cycles, .dlev_timeout_cycles, .check_window, .low_limit, .least_samples,
        .dlev_floor, .dlev_code, .ones, .ones_low,
        .busy(train_busy), .trained, .lock_timeout, .dlev_timeout, .check_failed,
        .restart, .window_restart, .cdr_run, .cdr_hold, .cdr_pull_in, .dlev_run, .dlev_half,
        .check_low, .check_ones, .check_zeros
    );

    eye_scan u_eye_scan (
        .clk1g, .reset, .enable, .start(scan_start), .count_read,
        .words(scan_words), .timeout_cycles(scan_timeout_cycles), .pi_code, .monitor_ones,
        .mon_code, .mlev, .busy(scan_busy), .ready(scan_ready), .timed_out(scan_timeout),
        .done(scan_done), .point_step, .point_level, .count(scan_count)
    );

    prbs_checker u_prbs_checker (
        .clk1g, .reset, .enable, .pattern, .clear(checker_clear), .data_word,
        .synced(checker_synced), .bits(prbs_bits), .errors(prbs_errors)
    );

    register_block u_register_block (
        .clk1g, .reset, .enable, .access(pready), .pwrite, .paddr, .pwdata,
        .read_data, .count_read,
        .train_start, .scan_start, .checker_clear, .pattern, .force_codes, .boost,
        .lock_timeout_cycles, .dlev_timeout_cycles, .scan_words, .scan_timeout_cycles,
        .check_window, .low_limit, .least_samples, .dlev_floor, .force_pi, .force_dlev,
        .largest_imbalance, .least_votes, .longest_run,
        .status(status),
        .pi_code, .mon_code, .dlev, .mlev, .point_step, .point_level, .scan_count,
        .prbs_bits, .prbs_errors, .integral, .check_low, .check_ones, .check_zeros
    );

endmodule
