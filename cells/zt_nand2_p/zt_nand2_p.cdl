* zt_nand2_p: NORA p-type dynamic NAND2 with its static companion as keeper.
* CKN=1: predischarge, Y=0. CKN=0: evaluate, Y = !(A&B).
* MN0 predischarge; MP0/MP1 parallel evaluate from the head node h, MP2 head;
* MK0/MK1 keeper = the static NAND2 pull-down (series) at minimum width.
.SUBCKT zt_nand2_p A B CKN Y VDD VSS
MN0 Y CKN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 Y A h VDD sg13_lv_pmos w=0.99u l=0.13u
MP1 Y B h VDD sg13_lv_pmos w=0.99u l=0.13u
MP2 h CKN VDD VDD sg13_lv_pmos w=0.99u l=0.13u
MK0 Y A k VSS sg13_lv_nmos w=0.30u l=0.13u
MK1 k B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
