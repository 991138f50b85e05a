// zt_sum2: static sum cell of a bit pair (2k, 2k+1). The NORA tree delivers the
// even carry C = c_2k; a 2-bit ripple gives the odd carry and both sum bits.
`timescale 1ns/1ps
module zt_sum2 (input C, input P0, input G0, input H0, input H1,
                output CO, output S0, output S1);
  assign CO = G0 | (P0 & C);
  assign S0 = H0 ^ C;
  assign S1 = H1 ^ CO;
endmodule
