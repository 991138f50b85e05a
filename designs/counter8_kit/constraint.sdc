# counter8_kit timing: the period of designs/counter8/constraint.sdc; HIT and R
# arrive 10 % of the period after the clock edge, as in counter8.
current_design counter8_kit
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_input_delay [expr 0.1 * $clk_period] -clock CLK [get_ports {HIT R}]
set_output_delay 0 -clock CLK [all_outputs]
set_load 0.01 [all_outputs]
