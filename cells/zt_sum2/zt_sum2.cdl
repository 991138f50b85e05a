* zt_sum2: static sum cell of a bit pair (2k, 2k+1), the 2-bit ripple that
* replaces the odd carries (seed 000, section II after eq. 6).
* CO = G0 | P0&C (odd carry), S0 = H0 ^ C, S1 = H1 ^ CO.
* NMOS 0.50u (sizing.arith_wn), PMOS 0.97u (sizing.arith_wp).
.SUBCKT zt_sum2 C P0 G0 H0 H1 CO S0 S1 VDD VSS
* AOI21: nCO = !(P0&C | G0)
MN0 nCO P0 ma VSS sg13_lv_nmos w=0.50u l=0.13u
MN1 ma C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 nCO G0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP0 k2 C VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP1 k2 P0 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP2 nCO G0 k2 VDD sg13_lv_pmos w=0.97u l=0.13u
* INV: CO = !nCO
MN3 CO nCO VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 CO nCO VDD VDD sg13_lv_pmos w=0.97u l=0.13u
* NOR2: t0 = !(H0 | C)
MN4 t0 H0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN5 t0 C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 n H0 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP5 t0 C n VDD sg13_lv_pmos w=0.97u l=0.13u
* AOI21: S0 = !(H0&C | t0) = H0 ^ C
MN6 S0 H0 m VSS sg13_lv_nmos w=0.50u l=0.13u
MN7 m C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN8 S0 t0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP6 k H0 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP7 k C VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP8 S0 t0 k VDD sg13_lv_pmos w=0.97u l=0.13u
* NAND2: t1 = !(H1 & nCO)
MN9 t1 nCO n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN10 n1 H1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP9 t1 H1 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP10 t1 nCO VDD VDD sg13_lv_pmos w=0.97u l=0.13u
* OAI21: S1 = !((H1 | nCO) & t1) = !(H1 ^ nCO) = H1 ^ CO
MN11 k1 H1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN12 k1 nCO VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN13 S1 t1 k1 VSS sg13_lv_nmos w=0.50u l=0.13u
MP11 S1 t1 VDD VDD sg13_lv_pmos w=0.97u l=0.13u
MP12 S1 H1 m1 VDD sg13_lv_pmos w=0.97u l=0.13u
MP13 m1 nCO VDD VDD sg13_lv_pmos w=0.97u l=0.13u
.ENDS
