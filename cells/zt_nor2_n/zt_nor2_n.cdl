* zt_nor2_n: NORA n-type dynamic NOR2 with its static companion as keeper.
* CK=0: precharge, Y=1. CK=1: evaluate, Y = !(A|B).
* MP0 precharge; MN0/MN1 parallel evaluate to the foot node f, MN2 foot;
* MK0/MK1 keeper = the static NOR2 pull-up (series) at minimum width.
.SUBCKT zt_nor2_n A B CK Y VDD VSS
MP0 Y CK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN0 Y A f VSS sg13_lv_nmos w=0.76u l=0.13u
MN1 Y B f VSS sg13_lv_nmos w=0.76u l=0.13u
MN2 f CK VSS VSS sg13_lv_nmos w=0.76u l=0.13u
MK0 Y A k VDD sg13_lv_pmos w=0.30u l=0.13u
MK1 k B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
