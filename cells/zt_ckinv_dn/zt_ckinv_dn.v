// zt_ckinv_dn: inverter, fast falling / slow rising output (clock-driver stage
// feeding p-type NORA stages). The delays (rise, fall) only order the edges in
// a zero-delay netlist simulation; timing comes from the Liberty views.
`timescale 1ns/1ps
module zt_ckinv_dn (input A, output Y);
  assign #(0.3, 0.1) Y = ~A;
endmodule
