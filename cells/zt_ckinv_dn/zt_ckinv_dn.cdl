* zt_ckinv_dn: clock-driver inverter stage with a fast falling and a slow rising
* output (seed 000, Fig. 6/7(b)). Drives a clock of p-type NORA stages (CKN):
* the falling output edge is their evaluate edge (NMOS MN0 sized to track a NORA
* gate delay), the rising edge is their predischarge edge (two minimum PMOS in
* series, MP0/MP1: long, so the stages precharge one after another).
.SUBCKT zt_ckinv_dn A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.76u l=0.13u
MP0 Y A p1 VDD sg13_lv_pmos w=0.30u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
