# the pixel holds no clock tree: CFG_CLK comes from the column as wired and the
# counter's clocks ripple from the hit latch, so the clock is virtual and CTS
# inserts nothing; the block is judged on layout, not timing
create_clock -name cfg_clk -period 50
set_input_delay 5 -clock cfg_clk [get_ports {CFG_D RESET_B CLEAR_B HIT READ_B}]
set_output_delay 5 -clock cfg_clk [get_ports {CFG_Q BUS[*]}]
