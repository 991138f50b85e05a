// Random hit-stream bench for the structural counter (template: N, NCYC, STIM).
// Each cycle: HIT and R set during precharge, PHI=1 (evaluate), OLE rises
// (the toggle bits capture), OLE falls, PHI=0 (precharge). A behavioural
// count is kept beside the netlist and compared every cycle, and the carry
// out CO is checked in evaluate, before OLE rises.
`timescale 1ns/1ps
module tb;
  localparam N = @N@, NCYC = @NCYC@;
  reg HIT = 0, PHI = 0, OLE = 0, R = 0;
  wire [N-1:0] Q;
  wire CO;
  counter@N@ dut (.HIT(HIT), .PHI(PHI), .OLE(OLE), .R(R), .Q(Q), .CO(CO));
  reg [1:0] stim [0:NCYC-1];
  reg [N-1:0] expq;
  integer c, errors = 0, hits = 0, resets = 0;
  initial begin
    $readmemb("@STIM@", stim);
    expq = 0;
    for (c = 0; c < NCYC; c = c + 1) begin
      {R, HIT} = stim[c];
      #2 PHI = 1;
      #5;
      if (CO !== (HIT & (&Q))) begin   // carry out of Q + HIT, valid in evaluate
        errors = errors + 1;
        if (errors < 10) $display("cycle %0d: CO=%b with Q=%b HIT=%b", c, CO, Q, HIT);
      end
      OLE = 1;
      #2 OLE = 0;
      #1 PHI = 0;
      if (R) begin expq = 0; resets = resets + 1; end
      else if (HIT) begin expq = expq + 1; hits = hits + 1; end
      #2;
      if (Q !== expq) begin
        errors = errors + 1;
        if (errors < 10) $display("cycle %0d: Q=%b expected %b", c, Q, expq);
      end
    end
    $display("RESULT cycles=%0d hits=%0d resets=%0d errors=%0d final=%0d", NCYC, hits, resets, errors, expq);
    $finish;
  end
endmodule
