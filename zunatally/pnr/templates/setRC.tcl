# Layer and via RC of the kit's metal stack: the stock ihp-sg13g2 platform's
# values (same metal stack; referenced where they lie).
source @KIT_ORFS@/setRC.tcl
