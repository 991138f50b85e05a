* zt_inv_x2: inverter, drive 2 (two fingers). Hand-written schematic.
.SUBCKT zt_inv_x2 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.97u l=0.13u
.ENDS
