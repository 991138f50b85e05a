// zt_fill_x2: filler, no logic.
`timescale 1ns/1ps
module zt_fill_x2 ();
endmodule
