// counter8_kit: the function of designs/counter8 (Q <= R ? 0 : Q + HIT on the
// clock; CO = carry out of Q + HIT) as RTL, synthesised with the kit's own
// cells on the stock ihp-sg13g2 platform for the comparison in reports/counter8.md.
module counter8_kit (input CLK, input HIT, input R, output reg [7:0] Q, output CO);
  assign CO = HIT & (&Q);
  always @(posedge CLK) Q <= R ? 8'd0 : Q + {7'd0, HIT};
endmodule
