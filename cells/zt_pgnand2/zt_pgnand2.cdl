* zt_pgnand2: NAND2 of the self-timed clock driver's pulse generator (seed 000,
* Fig. 6): Y = !(A&B) with A the latched enable and B its delayed inverse (the
* delay chain is outside the cell, see zunatally/clockdrv/driver.py), so Y is a
* low pulse on every rising A. The falling Y edge starts the evaluate pulse: wide
* series NMOS MN0/MN1; the rising edge ends it: minimum parallel PMOS MP0/MP1.
.SUBCKT zt_pgnand2 A B Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos w=0.97u l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w=0.97u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS
