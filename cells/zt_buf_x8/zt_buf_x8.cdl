* zt_buf_x8: buffer, drive 8. Stage 1 (two fingers) inverts A to nA, stage 2 (eight fingers) drives Y.
.SUBCKT zt_buf_x8 A Y VDD VSS
MN0 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 nA A VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN1 nA A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 nA A VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN2 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN3 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN4 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN5 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN6 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN7 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP7 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN8 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP8 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN9 Y nA VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP9 Y nA VDD VDD sg13_lv_pmos w=0.97u l=0.13u
.ENDS
