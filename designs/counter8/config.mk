# ORFS design config of the 8-bit NORA hit counter on the zuna_tally platform.
# Read through build/pnr/counter8/config.mk, which zunatally/pnr/flow.py writes
# (ZT_ROOT, DIE_AREA/CORE_AREA from the cell area) and which includes this file.
export DESIGN_NAME = counter8
export PLATFORM = zuna_tally
# the netlist is already mapped to library cells: ORFS reads it as the synthesis
# result (no yosys pass), and keep_netlist.tcl marks it dont_touch
export SYNTH_NETLIST_FILES = $(ZT_ROOT)/designs/counter8/counter8.v
export SDC_FILE = $(ZT_ROOT)/designs/counter8/constraint.sdc
export PRE_FLOORPLAN_TCL = $(ZT_ROOT)/zunatally/pnr/templates/keep_netlist.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
