# allcells timing: one clock CLK on the clock pins (p-type dynamic cells
# through the inverter clkn); every other input is a primary input, every
# output a primary output, both 20 % of the period off the clock.
current_design allcells
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_input_delay [expr 0.2 * $clk_period] -clock CLK [all_inputs -no_clocks]
set_output_delay [expr 0.2 * $clk_period] -clock CLK [all_outputs]
set_load 0.01 [all_outputs]
