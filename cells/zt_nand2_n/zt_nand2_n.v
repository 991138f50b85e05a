// zt_nand2_n: NORA n-type dynamic NAND2. CK=0 precharges Y to 1; CK=1
// evaluates Y = !(A&B). The keeper makes the evaluated value static.
`timescale 1ns/1ps
module zt_nand2_n (input A, input B, input CK, output Y);
  assign Y = CK ? ~(A & B) : 1'b1;
endmodule
