`timescale 1ps / 1fs

module loop_monitor #(
  parameter int WINDOW = 128,
  parameter int STRIDE = 32,
  parameter int TAIL = 2000
) (
  input logic clk1g,
  input logic rst,
  input logic trained,
  input logic [5:0] pi_code,
  input logic [5:0] mon_code,
  input logic [4:0] dlev,
  input logic [4:0] mlev,
  input real lock_offset_ps
);
  // Codes move at 500 MHz, so every second clk1g edge is sampled. The dither is the peak-to-peak
  // code over a sliding window after a straight line is taken out, since a 300 ppm offset alone
  // moves the code 0.31 a sample.
  real dither_limit_codes = 4.0;
  real unwrapped = 0.0;
  real window[$];
  real tail_codes[$];
  real tail_dlev[$];
  real worst_dither = 0.0;
  real offset_sum = 0.0;
  longint offset_count = 0;
  longint trained_samples = 0;
  int violations = 0;
  int previous_code = 0;
  bit sample_edge = 0;
  bit started = 0;

  initial void'($value$plusargs("dither_limit_codes=%f", dither_limit_codes));

  function real detrended_peak_to_peak();
    real sum_x, sum_y, sum_xy, sum_xx, slope, intercept, residual, low, high;
    int count;
    count = window.size();
    sum_x = 0.0; sum_y = 0.0; sum_xy = 0.0; sum_xx = 0.0;
    foreach (window[index]) begin
      sum_x += index;
      sum_y += window[index];
      sum_xy += index * window[index];
      sum_xx += real'(index) * index;
    end
    slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);
    intercept = (sum_y - slope * sum_x) / count;
    low = 1.0e9;
    high = -1.0e9;
    foreach (window[index]) begin
      residual = window[index] - intercept - slope * index;
      low = residual < low ? residual : low;
      high = residual > high ? residual : high;
    end
    return high - low;
  endfunction

  always @(posedge clk1g) begin
    if (!rst) begin
      assert (!$isunknown({pi_code, mon_code, dlev, mlev}))
        else $error("loop_monitor: a code is unknown (pi_code %b, mon_code %b, dlev %b, mlev %b)", pi_code, mon_code, dlev, mlev);
    end
    sample_edge <= !sample_edge;
    if (!rst && trained && sample_edge) begin
      real dither;
      int step;

      // unwrap modulo 64
      if (!started) begin
        unwrapped = pi_code;
        started = 1;
      end else begin
        step = (int'(pi_code) - previous_code + 96) % 64 - 32;
        unwrapped += step;
      end
      previous_code = pi_code;
      trained_samples++;

      window.push_back(unwrapped);
      if (window.size() > WINDOW) void'(window.pop_front());
      if (window.size() == WINDOW && trained_samples % STRIDE == 0) begin
        dither = detrended_peak_to_peak();
        if (dither > worst_dither) worst_dither = dither;
        if (dither > dither_limit_codes) begin
          violations++;
          $display("loop_monitor: error: pi_code dither %0.2f codes peak to peak over %0d cycles, above %0.2f", dither,
                   WINDOW, dither_limit_codes);
        end
      end

      if (dlev == 5'd0 || dlev == 5'd31) begin
        violations++;
        $display("loop_monitor: error: dlev sits at the rail code %0d after training", dlev);
      end

      offset_sum += lock_offset_ps;
      offset_count++;
      tail_codes.push_back(real'(pi_code));
      tail_dlev.push_back(real'(dlev));
      if (tail_codes.size() > TAIL) begin
        void'(tail_codes.pop_front());
        void'(tail_dlev.pop_front());
      end
    end
  end

  function real circular_mean_code();
    real sine, cosine, angle;
    sine = 0.0;
    cosine = 0.0;
    foreach (tail_codes[index]) begin
      sine += $sin(2.0 * 3.141592653589793 * tail_codes[index] / 64.0);
      cosine += $cos(2.0 * 3.141592653589793 * tail_codes[index] / 64.0);
    end
    angle = $atan2(sine, cosine);
    if (angle < 0.0) angle += 2.0 * 3.141592653589793;
    return angle * 64.0 / (2.0 * 3.141592653589793);
  endfunction

  function real mean_dlev();
    real sum;
    sum = 0.0;
    foreach (tail_dlev[index]) sum += tail_dlev[index];
    return sum / tail_dlev.size();
  endfunction

  // printed by the bench before it ends, which then fails on any violation
  function void summary();
    if (trained_samples == 0) $display("loop_monitor: training never finished, so no loop figure was measured");
    else begin
      $display("loop_monitor: trained_cycles = %0d", trained_samples);
      $display("loop_monitor: dither_codes = %0.3f", worst_dither);
      $display("loop_monitor: dither_limit_codes = %0.3f", dither_limit_codes);
      $display("loop_monitor: lock_to_centre_ps = %0.3f", offset_sum / offset_count);
      $display("loop_monitor: mean_pi_code = %0.3f", circular_mean_code());
      $display("loop_monitor: mean_dlev = %0.3f", mean_dlev());
      $display("loop_monitor: tail_cycles = %0d", tail_codes.size());
      $display("loop_monitor: violations = %0d", violations);
    end
  endfunction

endmodule
