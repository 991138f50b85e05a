* zt_fill_x1: filler, 1 site; rails and solid guard-ring taps only, no devices.
.SUBCKT zt_fill_x1 VDD VSS
.ENDS
