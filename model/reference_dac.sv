package reference_dac;

  // level(t) = target + (level at the change - target) * exp(-(t - change) / tau)
  class ladder;
    real level_mv[32];
    real tau_ps;
    int code;
    real start_mv;
    real target_mv;
    real change_ps;

    function new(real table_mv[], real time_constant_ps, int first_code);
      foreach (level_mv[index]) level_mv[index] = table_mv[index];
      tau_ps = time_constant_ps;
      code = first_code & 31;
      target_mv = level_mv[code];
      start_mv = target_mv;
      change_ps = 0.0;
    endfunction

    function real level_at(real time_ps);
      if (time_ps <= change_ps) return start_mv;
      return target_mv + (start_mv - target_mv) * $exp(-(time_ps - change_ps) / tau_ps);
    endfunction

    function void set_code(int next_code, real time_ps);
      next_code &= 31;
      if (next_code == code) return;
      start_mv = level_at(time_ps);
      change_ps = time_ps;
      code = next_code;
      target_mv = level_mv[code];
    endfunction
  endclass

endpackage
