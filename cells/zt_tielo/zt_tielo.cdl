* zt_tielo: constant 0. A diode-connected PMOS holds n1 near VDD, so the NMOS
* pulls LO to VSS; no gate is tied to a rail.
.SUBCKT zt_tielo LO VDD VSS
MP0 n1 n1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN0 LO n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
