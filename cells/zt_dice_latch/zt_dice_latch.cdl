* zt_dice_latch: DICE hardened D-latch (Calin, Nicolaidis, Velazco 1996).
* CK=1: transparent, the four storage nodes are written through NMOS pass
* devices (X0, X2 <- D2; X1, X3 <- DB). DB = !D and D2 = !nD, nD = !D: D only
* drives two inverter gates, and the loaded DB never decides what D2 writes.
* CK=0: the DICE core holds the state.
* Node Xi is pulled up by a PMOS gated by X(i-1) and pulled down by an NMOS
* gated by X(i+1). Q = !X3 = D. Sensitive pairs: (X0, X2), (X1, X3).
.SUBCKT zt_dice_latch CK D Q VDD VSS
* input inverters
MN0 DB D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 DB D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN11 nD D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP11 nD D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN10 D2 nD VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP10 D2 nD VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* write (pass) devices
MN1 X0 CK D2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 X1 CK DB VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 X2 CK D2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 X3 CK DB VSS sg13_lv_nmos w=0.50u l=0.13u
* DICE core: pull-downs (gate = next node) and pull-ups (gate = previous node)
MN5 X0 X1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN6 X1 X2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN7 X2 X3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN8 X3 X0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 X0 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP2 X1 X0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP3 X2 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP4 X3 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* output inverter
MN9 Q X3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5 Q X3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ENDS
