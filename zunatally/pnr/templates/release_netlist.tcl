# Lift dont_touch for the clock tree step only (keep_netlist.tcl sets it again
# after CTS): TritonCTS must reconnect the clock sinks to its buffers.
foreach inst [[ord::get_db_block] getInsts] { $inst setDoNotTouch 0 }
foreach net [[ord::get_db_block] getNets] { $net setDoNotTouch 0 }
