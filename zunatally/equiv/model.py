"""The cell's hand-written Verilog model (cells/<cell>/<cell>.v) run in Icarus:
it is the reference of the equivalence bench. A testbench generated here reads
input vectors from a file (one bit string per line, inputs in CellSpec order),
applies each, waits, and prints the outputs (0/1/x/z, outputs in CellSpec order)."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SETTLE_NS = 10      # the models are zero-delay; wait well past any #delay they may hold


class ModelError(Exception):
    pass


def _tb(spec, inputs, outputs):
    n = len(inputs)
    conn = [f".{p}(v[{n - 1 - i}])" for i, p in enumerate(inputs)] + [f".{p}(o_{p})" for p in outputs]
    outs = ", ".join(f"o_{p}" for p in outputs) or "1'b0"
    fmt = "%b" * max(len(outputs), 1)
    return f"""`timescale 1ns/1ps
module zt_equiv_tb;
  reg [{max(n, 1) - 1}:0] v;
  {"".join(f"wire o_{p}; " for p in outputs)}
  integer fd, r;
  reg [8*1024:1] fname;
  {spec.name} dut ({", ".join(conn)});
  initial begin
    v = 0;
    if (!$value$plusargs("vec=%s", fname)) $finish;
    fd = $fopen(fname, "r");
    r = $fscanf(fd, "%b\\n", v);
    while (r == 1) begin
      #{SETTLE_NS};
      $display("OUT {fmt}", {outs});
      r = $fscanf(fd, "%b\\n", v);
    end
    $finish;
  end
endmodule
"""


class Model:
    """Compiled once per cell; `run(vectors)` returns one output string per vector."""

    def __init__(self, spec, inputs, outputs, workdir, src=None):
        self.spec, self.inputs, self.outputs = spec, inputs, outputs
        self.dir = Path(workdir)
        self.dir.mkdir(parents=True, exist_ok=True)
        src = Path(src) if src else ROOT / "cells" / spec.name / f"{spec.name}.v"
        if not src.is_file():
            raise ModelError(f"{src}: Verilog model not found")
        tb = self.dir / "tb.v"
        tb.write_text(_tb(spec, inputs, outputs))
        self.vvp = self.dir / "tb.vvp"
        p = subprocess.run(["iverilog", "-g2012", "-o", str(self.vvp), str(tb), str(src)],
                           capture_output=True, text=True)
        if p.returncode != 0:
            raise ModelError(f"{src}: iverilog failed: {(p.stderr or p.stdout).strip().splitlines()[0]}")
        self.runs = 0

    def run(self, vectors):
        """vectors: list of tuples of 0/1 (one per input). Outputs: list of strings."""
        vf = self.dir / "vectors.txt"
        vf.write_text("".join(("".join(map(str, v)) or "0") + "\n" for v in vectors))
        p = subprocess.run(["vvp", "-n", str(self.vvp), f"+vec={vf}"], capture_output=True, text=True)
        self.runs += 1
        outs = [l.split()[1] if len(l.split()) > 1 else "" for l in p.stdout.splitlines() if l.startswith("OUT")]
        if p.returncode != 0 or len(outs) != len(vectors):
            raise ModelError(f"{self.dir / 'tb.v'}: model run gave {len(outs)} results for {len(vectors)} vectors")
        return [o[:len(self.outputs)].lower() for o in outs]
