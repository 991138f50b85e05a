// zt_tiehi: constant 1.
`timescale 1ns/1ps
module zt_tiehi (output HI);
  assign HI = 1'b1;
endmodule
