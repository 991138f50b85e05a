# ORFS design config of the kit-cell counter (stock ihp-sg13g2 platform), read
# through build/pnr/counter8_kit/config.mk written by zunatally/pnr/flow.py.
export DESIGN_NAME = counter8_kit
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(ZT_ROOT)/designs/counter8_kit/counter8_kit.v
export SDC_FILE = $(ZT_ROOT)/designs/counter8_kit/constraint.sdc
# the stock power grid (TopMetal rings and straps) needs a core of some 70 um
export CORE_UTILIZATION = 15
