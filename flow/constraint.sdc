# Controller constraints, in ps as the asap7 libraries are

current_design strobe_ctrl

# DIVCLK is CLK/8, so 1.6 ns at the top rate of 5.0 GHz
create_clock -name divclk -period 1600 [get_ports clk]
set_clock_uncertainty 20 [get_clocks divclk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The clocking bench puts each vote change at least 28 ps ahead of DIVCLK at the clk pin
# (vote_setup_at_pin_ps, ss, 5.0 GHz) and at least 1533 ps after it (vote_hold_at_pin_ps, ff).
# So the latest change comes 1600 - 28 ps after the launching edge and the earliest 1533 ps after it.
set_input_delay -max 1572 -clock divclk [get_ports {early harm late}]
set_input_delay -min 1533 -clock divclk [get_ports {early harm late}]

# the register port is driven from DIVCLK's own domain
set_input_delay 320 -clock divclk [get_ports {reg_we reg_addr* reg_wdata* rst_n}]

# CODE, UPDATE and GATE feed the retimers, which load on a later reference edge
set_output_delay 320 -clock divclk [all_outputs]

# CODE is selected by the registered vote after the edge, and the retimer's A latches open when FB
# falls 3.5 periods after e0 (700 ps at 5.0 GHz, DIVCLK 42 ps behind CLKBI at ss), so CODE must be
# at the port within 600 ps of the edge.
set_output_delay -max 1000 -clock divclk [get_ports {code*}]
set_load 2 [all_outputs]
