* zt_ckinv_up: clock-driver inverter stage with a fast rising and a slow falling
* output (seed 000, Fig. 6/7(b)). Drives a clock of n-type NORA stages (CK):
* the rising output edge is their evaluate edge (PMOS MP0 sized to track a NORA
* gate delay), the falling edge is their precharge edge (two minimum NMOS in
* series, MN0/MN1: long, so the stages precharge one after another).
.SUBCKT zt_ckinv_up A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN0 Y A n1 VSS sg13_lv_nmos w=0.30u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
