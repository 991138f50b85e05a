* zt_spare: ECO spare logic. An internal tie-low (diode PMOS on n1, NMOS pulls
* t0 to VSS) holds the inputs of an inverter (Y1) and a NAND2 (Y2) at 0.
.SUBCKT zt_spare Y1 Y2 VDD VSS
MP0 n1 n1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN0 t0 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 Y1 t0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y1 t0 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN2 Y2 t0 m VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 m t0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y2 t0 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP3 Y2 t0 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
.ENDS
