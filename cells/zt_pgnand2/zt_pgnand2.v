// zt_pgnand2: NAND2 of the clock driver's pulse generator, fast falling / slow
// rising output. The delays (rise, fall) only order the edges in a zero-delay
// netlist simulation; timing comes from the Liberty views.
`timescale 1ns/1ps
module zt_pgnand2 (input A, input B, output Y);
  assign #(0.2, 0.1) Y = ~(A & B);
endmodule
