`timescale 1ps / 1fs

module slice_model (
  input logic rst,
  input logic [2:0] boost,
  input logic [5:0] pi_code,
  input logic [5:0] mon_code,
  input logic [4:0] dlev,
  input logic [4:0] mlev,
  output logic clk1g,
  output logic [15:0] data,
  output logic [15:0] err,
  output logic [7:0] mon
);
  import model_parameters::*;
  import random_source::*;
  import transmitter::*;
  import pulse_response::*;
  import slicer::*;
  import interpolator::*;
  import reference_dac::*;
  import demux::*;

  parameters settings;
  prbs_transmitter source;
  channel_and_ctle front_end;
  phase_table data_clock;
  phase_table monitor_clock;
  ladder dlev_dac;
  ladder mlev_dac;
  word_pipe words;
  strongarm data_even, data_odd, error_even, error_odd, monitor;
  generator noise_source;
  generator jitter_source;

  string params_file;
  string waveform_file;
  real ppm = 0.0;
  real noise_mv = 0.0;
  real jitter_ps = 0.0;
  int seed = 1;
  int pattern = 7;
  int stuck = 0;
  int slicer_offsets = 0;
  int latency_words;

  // observed by the loop monitor
  real lock_offset_ps = 0.0;
  longint words_sampled = 0;

  logic [15:0] next_data, next_error;
  logic [7:0] next_monitor;

  function real sample_at(real instant_ps);
    real value;
    value = front_end.output_at(instant_ps);
    if (noise_mv > 0.0) value += noise_mv * noise_source.normal();
    return value;
  endfunction

  function real jittered(real instant_ps);
    if (jitter_ps > 0.0) return instant_ps + jitter_ps * jitter_source.normal();
    return instant_ps;
  endfunction

  // distance of an instant from the centre of the model's own eye for the bit nearest it
  function real from_centre(real instant_ps);
    real bits;
    bits = (instant_ps - source.first_bit_ps - settings.eye_centre_ps) / source.unit_interval_ps;
    return (bits - $floor(bits + 0.5)) * source.unit_interval_ps;
  endfunction

  // A slicer takes a rising input at its rising instant and a falling one at its falling
  // instant after the clock's crossing. The input rises where it is higher at the later of the
  // two instants than at the earlier.
  function real slicer_input(real instant_ps, real rising_ps, real falling_ps);
    real chosen_ps;
    chosen_ps = rising_ps;
    if (rising_ps != falling_ps &&
        (front_end.output_at(instant_ps + rising_ps) - front_end.output_at(instant_ps + falling_ps))
        * (rising_ps - falling_ps) <= 0.0)
      chosen_ps = falling_ps;
    return sample_at(instant_ps + chosen_ps);
  endfunction

  // the 16 data and error decisions and 8 monitor decisions of the word whose first clk0 edge is at edge_ps
  function void sample_word(real edge_ps);
    real even_ps, odd_ps, monitor_ps, offset_sum, monitor_lead_ps, data_aperture_ps, instant_ps;
    monitor_lead_ps = monitor_clock.wrapped(monitor_clock.phase_ps[monitor_clock.code] - data_clock.phase_ps[data_clock.code]);
    data_aperture_ps = (settings.aperture_data_rising_ps + settings.aperture_data_falling_ps) / 2.0;
    offset_sum = 0.0;
    for (int cycle = 0; cycle < 8; cycle++) begin
      // clock crossings, which the phase table gives
      even_ps = edge_ps + cycle * settings.clock_period_ps;
      odd_ps = even_ps + settings.spacing_ps[data_clock.code];
      monitor_ps = even_ps + monitor_lead_ps;
      offset_sum += from_centre(even_ps + data_aperture_ps) + from_centre(odd_ps + data_aperture_ps);

      // the data and error slicers of one clock share its jitter
      instant_ps = jittered(even_ps);
      next_data[2 * cycle] = data_even.decide(
          slicer_input(instant_ps, settings.aperture_data_rising_ps, settings.aperture_data_falling_ps), 0.0);
      next_error[2 * cycle] = error_even.decide(
          slicer_input(instant_ps, settings.aperture_error_rising_ps, settings.aperture_error_falling_ps),
          settings.error_gain * dlev_dac.level_at(even_ps));

      instant_ps = jittered(odd_ps);
      next_data[2 * cycle + 1] = data_odd.decide(
          slicer_input(instant_ps, settings.aperture_data_rising_ps, settings.aperture_data_falling_ps), 0.0);
      next_error[2 * cycle + 1] = error_odd.decide(
          slicer_input(instant_ps, settings.aperture_error_rising_ps, settings.aperture_error_falling_ps),
          settings.error_gain * dlev_dac.level_at(odd_ps));

      instant_ps = jittered(monitor_ps);
      next_monitor[cycle] = monitor.decide(
          slicer_input(instant_ps, settings.aperture_monitor_rising_ps, settings.aperture_monitor_falling_ps),
          settings.monitor_gain * mlev_dac.level_at(monitor_ps));
    end
    if (stuck != 0) begin
      next_data = '0;
      next_error = '0;
      next_monitor = '0;
    end
    lock_offset_ps = offset_sum / 16.0;
    words_sampled++;
  endfunction

  task automatic wait_until(real instant_ps);
    if (instant_ps > $realtime) #(instant_ps - $realtime);
  endtask

  task automatic write_waveform();
    int handle;
    real stop_ps;
    handle = $fopen(waveform_file, "w");
    if (handle == 0) $fatal(1, "slice_model: cannot write %s", waveform_file);
    stop_ps = settings.waveform_stop_ps;
    void'($value$plusargs("waveform_stop_ps=%f", stop_ps));
    $fwrite(handle, "time differential\n");
    for (int step = 0; step <= int'(stop_ps); step++)
      $fwrite(handle, "%.6e %.9e\n", step * 1.0e-12, front_end.output_at(real'(step)) * 1.0e-3);
    $fclose(handle);
  endtask

  initial begin
    real edge_ps, phase_before;
    longint reference_cycle;
    bit warned_boost;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "slice_model: no +params=FILE");
    void'($value$plusargs("ppm=%f", ppm));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("pattern=%d", pattern));
    void'($value$plusargs("stuck=%d", stuck));
    void'($value$plusargs("slicer_offsets=%d", slicer_offsets));
    if (noise_mv < 0.0 || jitter_ps < 0.0) $fatal(1, "slice_model: noise and jitter are rms figures, not negative");

    settings = new(params_file);
    source = new(pattern, ppm, settings.first_bit_ps, settings.unit_interval_ps);
    front_end = new(settings, source);
    noise_source = new(seed, 1);
    jitter_source = new(seed, 2);

    if ($value$plusargs("waveform=%s", waveform_file)) begin
      write_waveform();
      $finish;
    end

    // slicer offsets drawn from the offset bench's sigma when asked, else zero as in the lane deck
    begin
      generator offsets;
      real sigma;
      generator metastable;
      offsets = new(seed, 3);
      metastable = new(seed, 4);
      sigma = slicer_offsets != 0 ? settings.offset_sigma_mv : 0.0;
      data_even = new(sigma * offsets.normal(), settings.metastable_mv, metastable);
      data_odd = new(sigma * offsets.normal(), settings.metastable_mv, metastable);
      error_even = new(sigma * offsets.normal(), settings.metastable_mv, metastable);
      error_odd = new(sigma * offsets.normal(), settings.metastable_mv, metastable);
      monitor = new(sigma * offsets.normal(), settings.metastable_mv, metastable);
      if (slicer_offsets != 0)
        $display("slice_model: slicer offsets %0.2f and %0.2f mV (data), %0.2f and %0.2f mV (error), %0.2f mV (monitor)",
                 data_even.offset_mv, data_odd.offset_mv, error_even.offset_mv, error_odd.offset_mv, monitor.offset_mv);
    end

    // A word read on the clk1g rising edge L + 1 words after its own is L words of 1000 ps plus
    // one unit interval after its last sample.
    latency_words = int'($floor((settings.demux_latency_ps - settings.unit_interval_ps - settings.clk1g_delay_ps)
                                / (8 * settings.clock_period_ps) + 0.5));
    if (latency_words < 1) latency_words = 1;
    $display("slice_model: %s channel at %s, PRBS-%0d at %0.1f ppm, noise %0.3g mV rms, jitter %0.3g ps rms, seed %0d, words %0d clk1g cycles late",
             settings.channel, settings.corner, pattern, ppm, noise_mv, jitter_ps, seed, latency_words);

    clk1g = 0;
    data = '0;
    err = '0;
    mon = '0;
    warned_boost = 0;
    forever begin
      if (rst) begin
        clk1g = 0;
        data = '0;
        err = '0;
        mon = '0;
        @(negedge rst);
      end

      // restart on a clk0 edge at least two clock periods ahead
      data_clock = new(settings.phase_ps, settings.clock_period_ps, pi_code);
      monitor_clock = new(settings.monitor_phase_ps, settings.clock_period_ps, mon_code);
      dlev_dac = new(settings.dlev_mv, settings.dac_tau_ps, dlev);
      mlev_dac = new(settings.mlev_mv, settings.dac_tau_ps, mlev);
      words = new(latency_words);
      reference_cycle = longint'($ceil(($realtime + 2 * settings.clock_period_ps - data_clock.unwrapped_ps) / settings.clock_period_ps));
      edge_ps = reference_cycle * settings.clock_period_ps + data_clock.unwrapped_ps;
      sample_word(edge_ps);

      while (!rst) begin
        wait_until(edge_ps + settings.clk1g_delay_ps);
        if (rst) break;
        clk1g = 1;
        wait_until(edge_ps + 4 * settings.clock_period_ps + settings.clk1g_delay_ps);
        clk1g = 0;
        if (rst) break;

        // words out, codes in; the codes take effect from the next word
        words.push(next_data, next_error, next_monitor);
        words.pop(data, err, mon);
        if (boost != 3'(settings.boost) && !warned_boost) begin
          $display("slice_model: boost code %0d differs from the fitted code %0d, and the model keeps its fitted pulse", boost, settings.boost);
          warned_boost = 1;
        end
        phase_before = data_clock.unwrapped_ps;
        data_clock.set_code(pi_code);
        monitor_clock.set_code(mon_code);
        edge_ps += 8 * settings.clock_period_ps + data_clock.unwrapped_ps - phase_before;
        dlev_dac.set_code(dlev, edge_ps);
        mlev_dac.set_code(mlev, edge_ps);
        sample_word(edge_ps);
      end
    end
  end

  final begin
    if (data_even != null)
      $display("slice_model: %0d words sampled, %0d metastable decisions", words_sampled,
               data_even.metastable_count + data_odd.metastable_count + error_even.metastable_count
               + error_odd.metastable_count + monitor.metastable_count);
  end

endmodule
