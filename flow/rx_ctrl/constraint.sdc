# rx_ctrl constraints

current_design rx_ctrl

# 40 MHz reference
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TEST, BW and RST_N are asynchronous and enter through synchronisers
set_input_transition 0.5 [get_ports {TEST BW[*] RST_N}]
set_false_path -from [get_ports {TEST BW[*] RST_N}]

# Mode outputs drive the LO gates, test-path switches and TIA banks of the channel
set_load 0.05 [get_ports {LO_EN TST_EN BW20 BW80}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {LO_EN TST_EN BW20 BW80}]
