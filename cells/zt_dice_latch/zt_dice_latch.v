// zt_dice_latch: DICE hardened D-latch, transparent while CK=1, holds while CK=0.
`timescale 1ns/1ps
module zt_dice_latch (input D, input CK, output reg Q);
  always @* if (CK) Q = D;
endmodule
