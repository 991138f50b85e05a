# Keep a hand-designed netlist as it is: no resizing, buffering, cloning or
# removal by the resizer in any later step (dont_touch is stored in the odb).
# Power pins are connected first: global_connect skips dont_touch instances.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
foreach inst [[ord::get_db_block] getInsts] { $inst setDoNotTouch 1 }
foreach net [[ord::get_db_block] getNets] {
  if { ![$net isSpecial] } { $net setDoNotTouch 1 }
}
