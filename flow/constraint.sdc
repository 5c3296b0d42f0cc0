# Controller constraints, in ps as the asap7 libraries are

current_design strobe_ctrl

# DIVCLK is CLK/8, so 1.6 ns at the top rate of 5.0 GHz
create_clock -name divclk -period 1600 [get_ports clk]
set_clock_uncertainty 20 [get_clocks divclk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Vote input delays from the clocking bench at 5.0 GHz (schematic, revision c1aebcd at ss and 71be88f
# at ff, whose timing runs are the same). The latest
# vote change is 35.1 ps ahead of DIVCLK at the clk pin (vote_setup_at_pin_ps at ss), so 1600 - 35.1 ps
# after the launching edge, and the earliest comes 1528.0 ps after it (vote_hold_at_pin_ps at ff).
# Both are rounded outwards.
set_input_delay -max 1565 -clock divclk [get_ports {early harm late}]
set_input_delay -min 1528 -clock divclk [get_ports {early harm late}]

# the register port is driven from DIVCLK's own domain
set_input_delay 320 -clock divclk [get_ports {reg_we reg_addr* reg_wdata* rst_n}]

# CODE, UPDATE and GATE feed the retimers, which load on a later reference edge
set_output_delay 320 -clock divclk [all_outputs]

# CODE is selected by the registered vote after the edge, and the retimer's A latches open when FB
# falls 3.5 periods after e0 (700 ps at 5.0 GHz, with DIVCLK 44.8 ps behind CLKBI in the clocking
# bench's divider_delay_5000mhz_ps at ss, schematic, revision c1aebcd), so CODE must be at the port
# within 600 ps of the edge.
set_output_delay -max 1000 -clock divclk [get_ports {code*}]
set_load 2 [all_outputs]
