# the demux words and clk1g enter on the left, the codes to the slice leave on the right, the bus on top
set_io_pin_constraint -region left:* -pin_names {clk1g rst data[*] err[*] mon[*]}
set_io_pin_constraint -region right:* -pin_names {pi_code[*] mon_code[*] dlev[*] mlev[*] boost[*]}
set_io_pin_constraint -region top:* -pin_names {psel penable pwrite paddr[*] pwdata[*] prdata[*] pready}
