* zt_aoi21_n: NORA n-type dynamic AOI21 (carry cell) with its static companion as keeper.
* CK=0: precharge, Y=1. CK=1: evaluate, Y = !(A1&A2 | B).
* MP0 precharge; evaluate: MN0-MN1 (A1, A2 in series) parallel MN2 (B) to the
* foot node f, MN3 foot; MK0-MK2 keeper = the static AOI21 pull-up at minimum width.
.SUBCKT zt_aoi21_n A1 A2 B CK Y VDD VSS
MP0 Y CK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN0 Y A1 m VSS sg13_lv_nmos w=0.76u l=0.13u
MN1 m A2 f VSS sg13_lv_nmos w=0.76u l=0.13u
MN2 Y B f VSS sg13_lv_nmos w=0.76u l=0.13u
MN3 f CK VSS VSS sg13_lv_nmos w=0.76u l=0.13u
MK0 k A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MK1 k A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MK2 Y B k VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
