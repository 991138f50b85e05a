* zt_buf_x2: buffer, drive 2. Stage 1 inverts A to nA, stage 2 (two fingers) drives Y.
.SUBCKT zt_buf_x2 A Y VDD VSS
MN0 nA A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP0 nA A VDD VDD sg13_lv_pmos w=0.65u l=0.13u
MN1 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP2 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
.ENDS
