* zt_nor2_p: NORA p-type dynamic NOR2 with its static companion as keeper.
* CKN=1: predischarge, Y=0. CKN=0: evaluate, Y = !(A|B).
* MN0 predischarge; MP0..MP2 evaluate stack with head MP2; MK0/MK1 keeper =
* the static NOR2 pull-down at minimum width.
.SUBCKT zt_nor2_p A B CKN Y VDD VSS
MN0 Y CKN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 Y A h1 VDD sg13_lv_pmos w=0.99u l=0.13u
MP1 h1 B h2 VDD sg13_lv_pmos w=0.99u l=0.13u
MP2 h2 CKN VDD VDD sg13_lv_pmos w=0.99u l=0.13u
MK0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MK1 Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
