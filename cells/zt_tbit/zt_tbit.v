// zt_tbit: hardened toggle counter bit (two DICE latches). On the rising CK
// edge: Q <= R ? 0 : Q ^ T.
`timescale 1ns/1ps
module zt_tbit (input T, input R, input CK, output reg Q);
  always @(posedge CK) Q <= R ? 1'b0 : (Q ^ T);
endmodule
