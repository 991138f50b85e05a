* zt_oai21_p: NORA p-type dynamic OAI21 (carry cell) with its static companion as keeper.
* CKN=1: predischarge, Y=0. CKN=0: evaluate, Y = !((A1|A2) & B).
* MN0 predischarge; evaluate: MP0-MP1 (A1, A2 in series) parallel MP2 (B) from
* the head node h, MP3 head; MK0-MK2 keeper = the static OAI21 pull-down at minimum width.
.SUBCKT zt_oai21_p A1 A2 B CKN Y VDD VSS
MN0 Y CKN VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 Y A1 m VDD sg13_lv_pmos w=0.99u l=0.13u
MP1 m A2 h VDD sg13_lv_pmos w=0.99u l=0.13u
MP2 Y B h VDD sg13_lv_pmos w=0.99u l=0.13u
MP3 h CKN VDD VDD sg13_lv_pmos w=0.99u l=0.13u
MK0 k A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MK1 k A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MK2 Y B k VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
