* zt_tbit: hardened toggle counter bit. Q toggles on the rising CK edge when
* T=1; R=1 clears Q at the next rising edge (synchronous reset).
* Dm = !R & (T xor Q) (NOR2 + AOI211) -> master DICE latch (transparent while
* CK=0) -> slave DICE latch (transparent while CK=1) -> Q.
.SUBCKT zt_tbit CK Q R T VDD VSS
* --- xor with reset: xn1 = NOR(T, Q); Dm = AOI211(T&Q, xn1, R) = !R & (T xor Q)
MN0 xn1 T VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN1 xn1 Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 xk T VDD VDD sg13_lv_pmos w=0.65u l=0.13u
MP1 xn1 Q xk VDD sg13_lv_pmos w=0.65u l=0.13u
MN2 Dm xn1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Dm T xm VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 xm Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN6 Dm R VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 xp T VDD VDD sg13_lv_pmos w=0.65u l=0.13u
MP3 xp Q VDD VDD sg13_lv_pmos w=0.65u l=0.13u
MP4 xr xn1 xp VDD sg13_lv_pmos w=0.65u l=0.13u
MP6 Dm R xr VDD sg13_lv_pmos w=0.65u l=0.13u
* --- clock inverter
MN5 CKB CK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP5 CKB CK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* --- master DICE latch, written while CKB=1 (mDB = !Dm, mD2 = !mnD, mnD = !Dm)
MN10 mDB Dm VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP10 mDB Dm VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN22 mnD Dm VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP18 mnD Dm VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN21 mD2 mnD VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP17 mD2 mnD VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN11 mX0 CKB mD2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN12 mX1 CKB mDB VSS sg13_lv_nmos w=0.50u l=0.13u
MN13 mX2 CKB mD2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN14 mX3 CKB mDB VSS sg13_lv_nmos w=0.50u l=0.13u
MN15 mX0 mX1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN16 mX1 mX2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN17 mX2 mX3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN18 mX3 mX0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP11 mX0 mX3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP12 mX1 mX0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP13 mX2 mX1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP14 mX3 mX2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* master output inverter
MN19 Qm mX3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP15 Qm mX3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* --- slave DICE latch, written while CK=1
MN30 sDB Qm VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP30 sDB Qm VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN41 snD Qm VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP37 snD Qm VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN40 sD2 snD VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP36 sD2 snD VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MN31 sX0 CK sD2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN32 sX1 CK sDB VSS sg13_lv_nmos w=0.50u l=0.13u
MN33 sX2 CK sD2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN34 sX3 CK sDB VSS sg13_lv_nmos w=0.50u l=0.13u
MN35 sX0 sX1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN36 sX1 sX2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN37 sX2 sX3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN38 sX3 sX0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP31 sX0 sX3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP32 sX1 sX0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP33 sX2 sX1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP34 sX3 sX2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* slave output inverter
MN39 Q sX3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP35 Q sX3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ENDS
