// zt_fill_x1: filler, no logic.
`timescale 1ns/1ps
module zt_fill_x1 ();
endmodule
