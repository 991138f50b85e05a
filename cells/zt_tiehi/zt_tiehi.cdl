* zt_tiehi: constant 1. A diode-connected NMOS holds n1 near VSS, so the PMOS
* drives HI to VDD; no gate is tied to a rail.
.SUBCKT zt_tiehi HI VDD VSS
MN0 n1 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP0 HI n1 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
.ENDS
