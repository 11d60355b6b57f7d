`timescale 1ps / 1fs

module model_tb;
  import model_parameters::*;
  import transmitter::*;
  import pulse_response::*;

  logic rst = 0;
  logic [2:0] boost;
  logic [5:0] pi_code;
  logic [5:0] mon_code;
  logic [4:0] dlev;
  logic [4:0] mlev = 5'd16;
  logic clk1g;
  logic [15:0] data;
  logic [15:0] err;
  logic [7:0] mon;

  slice_model model (.*);

  string params_file;
  parameters settings;
  int words = 65536;
  int pattern = 7;
  int code;
  longint bits_checked = 0;
  longint bit_errors = 0;
  longint received = 0;
  logic [30:0] received_bits = '0;

  // direct eye of the fitted pulse: inner height at a delay from each bit's start, PRBS-7, no noise
  function real inner_height(channel_and_ctle front_end, prbs_transmitter source, real delay_ps);
    real lowest_one, highest_zero, value;
    lowest_one = 1.0e9;
    highest_zero = -1.0e9;
    for (int index = 8; index < 8 + 2 * 127; index++) begin
      value = front_end.output_at(source.start_of(index) + delay_ps);
      if (source.symbol(index) > 0) lowest_one = value < lowest_one ? value : lowest_one;
      else highest_zero = value > highest_zero ? value : highest_zero;
    end
    return lowest_one - highest_zero;
  endfunction

  // as measure.lane_measures.eye_centre: the middle of the open span around the highest point
  task automatic print_eye();
    prbs_transmitter source;
    channel_and_ctle front_end;
    real height, best, peak, low, high, centre;
    source = new(7, 0.0, settings.first_bit_ps, settings.unit_interval_ps);
    front_end = new(settings, source);
    best = -1.0e9;
    for (real delay = settings.eye_centre_ps - 40.0; delay <= settings.eye_centre_ps + 40.0; delay += 0.25) begin
      height = inner_height(front_end, source, delay);
      if (height > best) begin
        best = height;
        peak = delay;
      end
    end
    low = peak;
    while (inner_height(front_end, source, low - 0.25) > 0.0 && low > peak - 62.5) low -= 0.25;
    high = peak;
    while (inner_height(front_end, source, high + 0.25) > 0.0 && high < peak + 62.5) high += 0.25;
    centre = (low + high) / 2;
    $display("model_tb: direct eye %0.1f mV high at %0.2f ps, %0.2f ps wide (%0.3f UI), parameters eye centre %0.2f ps",
             inner_height(front_end, source, centre), centre, high - low, (high - low) / settings.unit_interval_ps,
             settings.eye_centre_ps);
  endtask

  // self-synchronising checker: s(k) = s(k-7) ^ s(k-6), or s(k-31) ^ s(k-28)
  function void check_bit(bit value);
    bit expected;
    expected = pattern == 7 ? received_bits[6] ^ received_bits[5] : received_bits[30] ^ received_bits[27];
    if (received >= 64) begin
      bits_checked++;
      if (expected != value) bit_errors++;
    end
    received_bits = {received_bits[29:0], value};
    received++;
  endfunction

  initial begin
    real started;
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model_tb: no +params=FILE");
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("pattern=%d", pattern));
    settings = new(params_file);
    code = settings.centre_code;
    void'($value$plusargs("pi=%d", code));
    pi_code = 6'(code);
    mon_code = 6'(code - 4);
    dlev = 5'(settings.centre_dlev);
    boost = 3'(settings.boost);
    print_eye();

    #1 rst = 1;
    #10000 rst = 0;
    repeat (words) begin
      @(posedge clk1g);
      for (int index = 0; index < 16; index++) check_bit(data[index]);
    end
    $display("model_tb: pi_code %0d, dlev %0d, %0d bits checked, %0d errors", pi_code, dlev, bits_checked, bit_errors);
    $display("model_tb: the error count is an estimate with noise %0.3g mV rms and jitter %0.3g ps rms at the CTLE output and clock, seed %0d",
             model.noise_mv, model.jitter_ps, model.seed);
    $display("model_tb: simulated bits = %0d", words * 16);
    $finish;
  end

endmodule
