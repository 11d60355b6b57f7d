package interpolator;

  // The sampling phase is unwrapped: a code change moves it by the table's difference taken the
  // short way round the cycle, so 63 to 0 is one step later and never a whole cycle back.
  class phase_table;
    real phase_ps[64];
    real period_ps;
    int code;
    real unwrapped_ps;

    function new(real table_ps[], real clock_period_ps, int first_code);
      foreach (phase_ps[index]) phase_ps[index] = table_ps[index];
      period_ps = clock_period_ps;
      code = first_code & 63;
      unwrapped_ps = phase_ps[code];
    endfunction

    function real wrapped(real difference_ps);
      return difference_ps - period_ps * $floor(difference_ps / period_ps + 0.5);
    endfunction

    function void set_code(int next_code);
      next_code &= 63;
      unwrapped_ps += wrapped(phase_ps[next_code] - phase_ps[code]);
      code = next_code;
    endfunction
  endclass

endpackage
