# Controller constraints, in ps as the asap7 libraries are

current_design strobe_ctrl

# DIVCLK is CLK/8, so 1.6 ns at the top rate of 5.0 GHz
create_clock -name divclk -period 1600 [get_ports clk]
set_clock_uncertainty 20 [get_clocks divclk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EARLY, HARM and LATE come from flops clocked half a reference period from their change, and the
# register port is driven from DIVCLK's own domain
set_input_delay 320 -clock divclk [get_ports {early harm late reg_we reg_addr* reg_wdata* rst_n}]

# CODE, UPDATE and GATE feed the retimers, which load on a later reference edge
set_output_delay 320 -clock divclk [all_outputs]
set_load 2 [all_outputs]
