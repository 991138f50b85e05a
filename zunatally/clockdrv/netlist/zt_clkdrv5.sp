* zt_clkdrv5: self-timed clock driver for 5 NORA stages (zunatally/clockdrv/driver.py)
.SUBCKT zt_clkdrv5 AE RUN CLK1 CLK2 CLK3 CLK4 CLK5 OLE VDD VSS
XLAT RUN AE en VDD VSS zt_dice_latch
XDLY1 en d1 VDD VSS zt_ckinv_up
XDLY2 d1 d2 VDD VSS zt_ckinv_dn
XDLY3 d2 d3 VDD VSS zt_ckinv_up
XDLY4 d3 d4 VDD VSS zt_ckinv_dn
XDLY5 d4 enb VDD VSS zt_ckinv_up
XPG en enb pn VDD VSS zt_pgnand2
XCK1 pn CLK1 VDD VSS zt_ckinv_up
XCK2 CLK1 CLK2 VDD VSS zt_ckinv_dn
XCK3 CLK2 CLK3 VDD VSS zt_ckinv_up
XCK4 CLK3 CLK4 VDD VSS zt_ckinv_dn
XCK5 CLK4 CLK5 VDD VSS zt_ckinv_up
XOL1 CLK5 o1 VDD VSS zt_ckinv_up
XOL2 o1 o2 VDD VSS zt_ckinv_dn
XOL3 o2 o3 VDD VSS zt_ckinv_up
XOL4 o3 o4 VDD VSS zt_ckinv_dn
XOL5 o4 OLE VDD VSS zt_ckinv_dn
.ENDS
