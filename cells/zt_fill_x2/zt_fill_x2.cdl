* zt_fill_x2: filler, 2 sites; rails and solid guard-ring taps only, no devices.
.SUBCKT zt_fill_x2 VDD VSS
.ENDS
