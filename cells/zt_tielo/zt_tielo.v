// zt_tielo: constant 0.
`timescale 1ns/1ps
module zt_tielo (output LO);
  assign LO = 1'b0;
endmodule
