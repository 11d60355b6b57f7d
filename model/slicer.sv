package slicer;
  import random_source::*;

  // decides y > threshold + offset, with y read at the slicer's sampling instant; a sample within
  // the metastable window of its threshold resolves at random
  class strongarm;
    real offset_mv;
    real metastable_mv;
    generator random;
    longint metastable_count;

    function new(real offset, real window, generator random_in);
      offset_mv = offset;
      metastable_mv = window;
      random = random_in;
      metastable_count = 0;
    endfunction

    function bit decide(real input_mv, real threshold_mv);
      real margin;
      margin = input_mv - threshold_mv - offset_mv;
      if (margin > -metastable_mv && margin < metastable_mv) begin
        metastable_count++;
        return random.uniform() < 0.5;
      end
      return margin > 0.0;
    endfunction
  endclass

endpackage
