// zt_aoi21_n: NORA n-type dynamic AOI21 carry cell. CK=0 precharges Y to 1;
// CK=1 evaluates Y = !(A1&A2 | B). The keeper makes the evaluated value static.
`timescale 1ns/1ps
module zt_aoi21_n (input A1, input A2, input B, input CK, output Y);
  assign Y = CK ? ~((A1 & A2) | B) : 1'b1;
endmodule
