# Power grid of the zuna_tally platform (generated from zunatally/pnr/templates/pdn.tcl).
# Metal1 followpins (@RAIL_WIDTH@ um, the cells' own rail width, on the
# @ROW_HEIGHT@ um rows) end on a core ring: vertical sides on Metal2, horizontal
# sides on Metal3. No stripes over the cells and no via stacks through them
# (several cells carry Metal2-Metal4 internally); the ring is the power pin.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal2 Metal3}
add_pdn_ring -grid {grid} -layers {Metal3 Metal2} -widths {1.0} -spacings {0.6} -core_offsets {0.6}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {@RAIL_WIDTH@} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal2}
add_pdn_connect -grid {grid} -layers {Metal2 Metal3}
