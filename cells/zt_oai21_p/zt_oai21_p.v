// zt_oai21_p: NORA p-type dynamic OAI21 carry cell. CKN=1 predischarges Y to
// 0; CKN=0 evaluates Y = !((A1|A2) & B). The keeper makes the evaluated value static.
`timescale 1ns/1ps
module zt_oai21_p (input A1, input A2, input B, input CKN, output Y);
  assign Y = CKN ? 1'b0 : ~((A1 | A2) & B);
endmodule
