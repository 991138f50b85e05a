* zt_tc_sdpair: synthetic test cell for the RH.SD rule (tests/cases/sdpair_cell.py).
* Two inverters A -> X and B -> Z; (X, Z) is declared a sensitive pair.
.SUBCKT zt_tc_sdpair A B X Z VDD VSS
MN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 X A VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MN1 Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Z B VDD VDD sg13_lv_pmos w=0.97u l=0.13u
.ENDS
