// A toggle bit with synchronous-free async reset R, toggling on the rising
// edge of T, written for tests/test_extracted.py (stimulus walk coverage).
`timescale 1ns/1ps
module zt_case_toggle (input T, input R, output Q);
  reg q;
  always @(posedge T or posedge R) if (R) q <= 1'b0; else q <= ~q;
  assign Q = q;
endmodule
