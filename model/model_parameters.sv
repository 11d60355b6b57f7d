package model_parameters;

  class parameters;
    string path;
    string corner;
    string channel;
    int boost;
    real unit_interval_ps;
    real first_bit_ps;
    real clock_period_ps;
    int pulse_phases;
    int pulse_taps;
    real pulse_start_ps;
    real offset_mv;
    real pulse_mv[];
    real phase_ps[];
    real spacing_ps[];
    real monitor_phase_ps[];
    real dlev_mv[];
    real mlev_mv[];
    real error_gain;
    real monitor_gain;
    real dac_tau_ps;
    real aperture_data_rising_ps;
    real aperture_data_falling_ps;
    real aperture_error_rising_ps;
    real aperture_error_falling_ps;
    real aperture_monitor_rising_ps;
    real aperture_monitor_falling_ps;
    real metastable_mv;
    real offset_sigma_mv;
    real demux_latency_ps;
    real clk1g_delay_ps;
    real eye_centre_ps;
    real waveform_stop_ps;
    int centre_code;
    int centre_dlev;
    real direct_eye_height_mv;
    real direct_eye_width_ps;
    bit seen[string];

    function new(string file);
      path = file;
      load();
    endfunction

    function void fail(string message);
      $fatal(1, "model parameters %s: %s", path, message);
    endfunction

    function real number(int handle, string key);
      real value;
      if ($fscanf(handle, "%f", value) != 1) fail({"no number after ", key});
      return value;
    endfunction

    function void read_list(int handle, string key, int expected, ref real values[]);
      int count;
      count = int'(number(handle, key));
      if (expected > 0 && count != expected) fail($sformatf("%s has %0d values, %0d expected", key, count, expected));
      if (count <= 0) fail($sformatf("%s has no values", key));
      values = new[count];
      foreach (values[index]) values[index] = number(handle, key);
    endfunction

    function void load();
      int handle;
      string key;
      string rest;
      handle = $fopen(path, "r");
      if (handle == 0) fail("cannot be opened");
      while ($fscanf(handle, "%s", key) == 1) begin
        if (key.substr(0, 0) == "#") begin
          void'($fgets(rest, handle));
          continue;
        end
        seen[key] = 1;
        case (key)
          "corner": void'($fscanf(handle, "%s", corner));
          "channel": void'($fscanf(handle, "%s", channel));
          "boost": boost = int'(number(handle, key));
          "unit_interval_ps": unit_interval_ps = number(handle, key);
          "first_bit_ps": first_bit_ps = number(handle, key);
          "clock_period_ps": clock_period_ps = number(handle, key);
          "pulse_phases": pulse_phases = int'(number(handle, key));
          "pulse_taps": pulse_taps = int'(number(handle, key));
          "pulse_start_ps": pulse_start_ps = number(handle, key);
          "offset_mv": offset_mv = number(handle, key);
          "pulse_mv": read_list(handle, key, pulse_phases * pulse_taps, pulse_mv);
          "phase_ps": read_list(handle, key, 64, phase_ps);
          "spacing_ps": read_list(handle, key, 64, spacing_ps);
          "monitor_phase_ps": read_list(handle, key, 64, monitor_phase_ps);
          "dlev_mv": read_list(handle, key, 32, dlev_mv);
          "mlev_mv": read_list(handle, key, 32, mlev_mv);
          "error_gain": error_gain = number(handle, key);
          "monitor_gain": monitor_gain = number(handle, key);
          "dac_tau_ps": dac_tau_ps = number(handle, key);
          "aperture_data_rising_ps": aperture_data_rising_ps = number(handle, key);
          "aperture_data_falling_ps": aperture_data_falling_ps = number(handle, key);
          "aperture_error_rising_ps": aperture_error_rising_ps = number(handle, key);
          "aperture_error_falling_ps": aperture_error_falling_ps = number(handle, key);
          "aperture_monitor_rising_ps": aperture_monitor_rising_ps = number(handle, key);
          "aperture_monitor_falling_ps": aperture_monitor_falling_ps = number(handle, key);
          "metastable_mv": metastable_mv = number(handle, key);
          "offset_sigma_mv": offset_sigma_mv = number(handle, key);
          "demux_latency_ps": demux_latency_ps = number(handle, key);
          "clk1g_delay_ps": clk1g_delay_ps = number(handle, key);
          "eye_centre_ps": eye_centre_ps = number(handle, key);
          "waveform_stop_ps": waveform_stop_ps = number(handle, key);
          "centre_code": centre_code = int'(number(handle, key));
          "centre_dlev": centre_dlev = int'(number(handle, key));
          "direct_eye_height_mv": direct_eye_height_mv = number(handle, key);
          "direct_eye_width_ps": direct_eye_width_ps = number(handle, key);
          default: fail({"unknown key ", key});
        endcase
      end
      if (!$feof(handle)) fail("holds a field that is not a key or a number");
      $fclose(handle);
      check();
    endfunction

    function void check();
      string required[$] = '{"corner", "channel", "boost", "unit_interval_ps", "first_bit_ps", "clock_period_ps",
                             "pulse_phases", "pulse_taps", "pulse_start_ps", "offset_mv", "pulse_mv", "phase_ps",
                             "spacing_ps", "monitor_phase_ps", "dlev_mv", "mlev_mv", "error_gain", "monitor_gain",
                             "dac_tau_ps", "aperture_data_rising_ps", "aperture_data_falling_ps",
                             "aperture_error_rising_ps", "aperture_error_falling_ps", "aperture_monitor_rising_ps",
                             "aperture_monitor_falling_ps", "metastable_mv", "offset_sigma_mv", "demux_latency_ps",
                             "clk1g_delay_ps", "eye_centre_ps", "waveform_stop_ps", "centre_code", "centre_dlev",
                             "direct_eye_height_mv", "direct_eye_width_ps"};
      foreach (required[index])
        if (!seen.exists(required[index])) fail({"has no ", required[index]});
      if (unit_interval_ps <= 0 || clock_period_ps != 2 * unit_interval_ps) fail("unit interval and clock period disagree");
      if (pulse_phases < 2 || pulse_taps < 2) fail("the pulse table is too short");
      if (dac_tau_ps <= 0) fail("the DAC time constant is not positive");
      if (error_gain <= 0 || monitor_gain <= 0) fail("a threshold gain is not positive");
      if (centre_code < 0 || centre_code > 63 || centre_dlev < 0 || centre_dlev > 31) fail("a centre code is out of range");
    endfunction
  endclass

endpackage
