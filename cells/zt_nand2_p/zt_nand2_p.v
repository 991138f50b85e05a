// zt_nand2_p: NORA p-type dynamic NAND2. CKN=1 predischarges Y to 0; CKN=0
// evaluates Y = !(A&B). The keeper makes the evaluated value static.
`timescale 1ns/1ps
module zt_nand2_p (input A, input B, input CKN, output Y);
  assign Y = CKN ? 1'b0 : ~(A & B);
endmodule
