package transmitter;

  // bit j starts at first_bit_ps + j * unit_interval_ps and holds +1 or -1; before bit 0 the
  // transmitter sits at zero differential
  class prbs_transmitter;
    localparam int HISTORY = 1024;
    localparam longint MASK = HISTORY - 1;
    int pattern;
    real first_bit_ps;
    real unit_interval_ps;
    longint unsigned state;
    longint generated;
    byte history[HISTORY];

    function new(int pattern_length, real ppm, real first_bit, real nominal_unit_interval);
      if (pattern_length != 7 && pattern_length != 31) $fatal(1, "transmitter: PRBS-%0d is not served, only 7 and 31", pattern_length);
      pattern = pattern_length;
      first_bit_ps = first_bit;
      unit_interval_ps = nominal_unit_interval * (1.0 - ppm * 1.0e-6);
      state = pattern == 7 ? 64'h7F : 64'h7FFF_FFFF;
      generated = 0;
    endfunction

    // x^7 + x^6 + 1 or x^31 + x^28 + 1, the bit sent is the top bit, the state shifts left
    function byte next_bit();
      longint unsigned feedback;
      byte sent;
      if (pattern == 7) begin
        feedback = ((state >> 6) ^ (state >> 5)) & 1;
        sent = byte'((state >> 6) & 1);
        state = ((state << 1) | feedback) & 64'h7F;
      end else begin
        feedback = ((state >> 30) ^ (state >> 27)) & 1;
        sent = byte'((state >> 30) & 1);
        state = ((state << 1) | feedback) & 64'h7FFF_FFFF;
      end
      return sent;
    endfunction

    // makes bits up to latest and checks that the pulse's span is still held
    function void prepare(longint latest);
      while (generated <= latest) begin
        history[generated & MASK] = next_bit() ? 1 : -1;
        generated++;
      end
      if (latest <= generated - HISTORY + 256) $fatal(1, "transmitter: bit %0d has left the history", latest);
    endfunction

    function int symbol(longint index);
      if (index < 0) return 0;
      prepare(index);
      return history[index & MASK];
    endfunction

    function real start_of(longint index);
      return first_bit_ps + real'(index) * unit_interval_ps;
    endfunction
  endclass

endpackage
