package random_source;

  class generator;
    longint unsigned state;
    bit spare_valid;
    real spare;

    function new(int seed, int stream);
      state = 64'h9E37_79B9_7F4A_7C15 ^ (longint'(seed) << 20) ^ longint'(stream);
      if (state == 0) state = 1;
      repeat (8) void'(next());
      spare_valid = 0;
    endfunction

    // xorshift64*
    function longint unsigned next();
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
      return state * 64'h2545_F491_4F6C_DD1D;
    endfunction

    // in (0, 1)
    function real uniform();
      return (real'(next() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // unit normal by Box-Muller
    function real normal();
      real radius;
      real angle;
      if (spare_valid) begin
        spare_valid = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * 3.141592653589793 * uniform();
      spare = radius * $sin(angle);
      spare_valid = 1;
      return radius * $cos(angle);
    endfunction
  endclass

endpackage
