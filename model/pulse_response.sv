package pulse_response;
  import model_parameters::*;
  import transmitter::*;

  // y(t) = offset + sum over sent bits j of b(j) * p(t - t(j)), with p tabulated from
  // pulse_start_ps in steps of one unit interval over pulse_phases, linear between samples
  class channel_and_ctle;
    localparam int LONGEST = 16384;
    localparam int HISTORY = 1024;
    localparam longint MASK = HISTORY - 1;
    real offset_mv;
    real start_ps;
    real step_ps;
    int samples;
    real last_position;
    int taps;
    real first_bit_ps;
    real symbol_ps;
    real pulse_mv[LONGEST];
    real slope_mv[LONGEST];
    prbs_transmitter source;

    // the bits sent so far, kept here so that the sum below touches no other object
    real sent[HISTORY];
    longint copied;

    function new(parameters settings, prbs_transmitter transmitter_in);
      offset_mv = settings.offset_mv;
      start_ps = settings.pulse_start_ps;
      step_ps = settings.unit_interval_ps / settings.pulse_phases;
      taps = settings.pulse_taps;
      samples = settings.pulse_phases * taps;
      last_position = samples - 1;
      first_bit_ps = transmitter_in.first_bit_ps;
      symbol_ps = transmitter_in.unit_interval_ps;
      if (samples > LONGEST) $fatal(1, "pulse response: %0d samples, at most %0d are held", samples, LONGEST);
      for (int index = 0; index < samples; index++) begin
        pulse_mv[index] = settings.pulse_mv[index];
        slope_mv[index] = index + 1 < samples ? settings.pulse_mv[index + 1] - settings.pulse_mv[index] : 0.0;
      end
      source = transmitter_in;
      copied = 0;
    endfunction

    // The bits are walked latest first: bit latest - m lies m unit intervals of the transmitter
    // further into the table than the latest one, so a ppm offset stretches the walk exactly.
    function real output_at(real time_ps);
      real bits, position, stride, sum;
      longint latest;
      int index, count;
      sum = offset_mv;
      bits = (time_ps - first_bit_ps - start_ps) / symbol_ps;
      latest = longint'($floor(bits));
      if (latest < 0) return sum;
      while (copied <= latest) begin
        sent[copied & MASK] = real'(source.symbol(copied));
        copied++;
      end
      if (latest - taps - 1 < copied - HISTORY) $fatal(1, "pulse response: bit %0d has left the history", latest - taps);
      stride = symbol_ps / step_ps;
      position = (bits - latest) * stride;
      count = $rtoi((last_position - position) / stride) + 1;
      if (count > latest + 1) count = int'(latest + 1);
      for (int tap = 0; tap < count; tap++) begin
        index = $rtoi(position);
        sum += sent[(latest - tap) & MASK] * (pulse_mv[index] + (position - index) * slope_mv[index]);
        position += stride;
      end
      return sum;
    endfunction
  endclass

endpackage
