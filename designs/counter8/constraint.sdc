# counter8 timing: one cycle of zunatally/counter/tb_counter.v scaled to
# clk_period. PHI high = evaluate (n-type stages on phi_n, p-type on phi_p =
# not PHI); the toggle bits capture on the rising edge of OLE, which must come
# inside the evaluate phase. HIT and R change during precharge (PHI low).
current_design counter8
set clk_period 10.0
set ole_rise [expr 0.45 * $clk_period]
set ole_fall [expr 0.50 * $clk_period]
create_clock -name PHI -period $clk_period -waveform [list 0 [expr 0.6 * $clk_period]] [get_ports PHI]
create_clock -name OLE -period $clk_period -waveform [list $ole_rise $ole_fall] [get_ports OLE]
set_input_delay [expr 0.1 * $clk_period] -clock PHI -clock_fall [get_ports {HIT R}]
set_output_delay 0 -clock OLE [get_ports {Q[*] CO}]
set_load 0.01 [all_outputs]
