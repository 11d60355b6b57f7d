package demux;

  // a word leaves latency_words clk1g cycles after the cycle in which it was sampled
  class word_pipe;
    int latency_words;
    logic [15:0] data_words[$];
    logic [15:0] error_words[$];
    logic [7:0] monitor_words[$];

    function new(int latency);
      if (latency < 1) $fatal(1, "demux: a latency of %0d words is not possible", latency);
      latency_words = latency;
      repeat (latency) begin
        data_words.push_back('0);
        error_words.push_back('0);
        monitor_words.push_back('0);
      end
    endfunction

    function void push(logic [15:0] data, logic [15:0] error, logic [7:0] monitor);
      data_words.push_back(data);
      error_words.push_back(error);
      monitor_words.push_back(monitor);
    endfunction

    function void pop(output logic [15:0] data, output logic [15:0] error, output logic [7:0] monitor);
      data = data_words.pop_front();
      error = error_words.pop_front();
      monitor = monitor_words.pop_front();
    endfunction
  endclass

endpackage
