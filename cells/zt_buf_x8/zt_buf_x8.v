// zt_buf_x8: buffer. Hand-written functional model.
`timescale 1ns/1ps
module zt_buf_x8 (input A, output Y);
  assign Y = A;
endmodule
