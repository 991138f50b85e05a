// zt_spare: ECO spare logic; internal tie-low t0 feeds an inverter (Y1 = ~t0)
// and a NAND2 (Y2 = ~(t0 & t0)), so both outputs are 1 until an ECO rewires it.
`timescale 1ns/1ps
module zt_spare (output Y1, output Y2);
  wire t0 = 1'b0;
  assign Y1 = ~t0;
  assign Y2 = ~(t0 & t0);
endmodule
