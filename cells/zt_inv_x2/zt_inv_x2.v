// zt_inv_x2: inverter. Hand-written functional model.
`timescale 1ns/1ps
module zt_inv_x2 (input A, output Y);
  assign Y = ~A;
endmodule
