"""Total capacitance of each port net, klayout-pex against Magic, on a few cells:
the measurement behind the choice of the primary extractor (README).

usage: python -m zunatally.pex.compare [cell ...]   (default: zt_inv_x1 zt_buf_x2 zt_buf_x8)
A net's total is the sum of its capacitors to every other net (capacitors
between sub-nodes of one net, as in RC mode, are not counted)."""
import re
import sys
from pathlib import Path

from . import PexError, extract

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
RUNS = [("kpex", "CC"), ("kpex", "RC"), ("magic", "CC")]


def _value(tok):
    m = re.fullmatch(r"([-+0-9.eE]+)([fapnu]?)", tok)
    if not m:
        raise PexError(f"capacitor value '{tok}' not understood")
    return float(m.group(1)) * UNITS.get(m.group(2), 1.0)


def _base(node):
    return node.lstrip("\\").split(".")[0]


def net_caps(netlist):
    tot = {}
    for line in Path(netlist).read_text().replace("\n+", " ").splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][:1].upper() == "C":
            a, b, v = _base(t[1]), _base(t[2]), _value(t[3])
            if a == b:
                continue
            tot[a] = tot.get(a, 0.0) + v
            tot[b] = tot.get(b, 0.0) + v
    return tot


def main(argv=None):
    from ..equiv.run import cell_gds
    cells = (argv if argv is not None else sys.argv[1:]) or ["zt_inv_x1", "zt_buf_x2", "zt_buf_x8"]
    print(f"| cell | net | {' | '.join(f'{t} {m} (fF)' for t, m in RUNS)} | magic / kpex CC |")
    print("|---|---|" + "---:|" * (len(RUNS) + 1))
    for c in cells:
        g = cell_gds(c)
        caps = [net_caps(extract(g, c, tool=t, mode=m)) for t, m in RUNS]
        for net in sorted(k for k in caps[0] if not k.startswith("$")):
            vals = [cp.get(net, 0.0) * 1e15 for cp in caps]
            ratio = vals[2] / vals[0] if vals[0] else float("nan")
            print(f"| {c} | {net} | {' | '.join(f'{v:.3f}' for v in vals)} | {ratio:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
