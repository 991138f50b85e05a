* zt_nand2_n: NORA n-type dynamic NAND2 with its static companion as keeper.
* CK=0: precharge, Y=1. CK=1: evaluate, Y = !(A&B).
* MP0 precharge; MN0..MN2 evaluate stack with foot MN2; MK0/MK1 keeper = the
* static NAND2 pull-up at minimum width.
.SUBCKT zt_nand2_n A B CK Y VDD VSS
MP0 Y CK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN0 Y A n1 VSS sg13_lv_nmos w=0.76u l=0.13u
MN1 n1 B n2 VSS sg13_lv_nmos w=0.76u l=0.13u
MN2 n2 CK VSS VSS sg13_lv_nmos w=0.76u l=0.13u
MK0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MK1 Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
