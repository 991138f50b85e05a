// zt_ckinv_up: inverter, fast rising / slow falling output (clock-driver stage
// feeding n-type NORA stages). The delays (rise, fall) only order the edges in
// a zero-delay netlist simulation; timing comes from the Liberty views.
`timescale 1ns/1ps
module zt_ckinv_up (input A, output Y);
  assign #(0.1, 0.3) Y = ~A;
endmodule
