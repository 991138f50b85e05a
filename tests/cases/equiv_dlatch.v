// A plain D-latch model written for tests/test_extracted.py: the stimulus walk
// of zunatally/equiv/stimuli.py must cover every (state, input) pair of it.
`timescale 1ns/1ps
module zt_case_dlatch (input D, input G, output Q);
  reg q;
  always @* if (G) q = D;
  assign Q = q;
endmodule
