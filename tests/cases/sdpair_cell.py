"""Synthetic test cell for the own rule RH.SD (sensitive-drain spacing).

No library cell declares sensitive pairs yet (the hardened latch will), so the
deck's RH.SD rule is exercised on this cell: two inverters A -> X and B -> Z
with the pair (X, Z) declared, their output drains at the two ends of the
cell with empty columns between them. It is built with the project's own
canvas (not a library cell, never delivered); its schematic is
tests/cases/zt_tc_sdpair.cdl. The damage `sd-closer` grows X's NMOS drain
toward Z below the rule; the undamaged cell passes.
"""
from pathlib import Path

from zunatally.canvas import Builder, CellSpec, Wire

NAME = "zt_tc_sdpair"
CDL = Path(__file__).with_name(f"{NAME}.cdl")
PAIRS = (("X", "Z"),)
M1 = "Metal1"
PIN_W = 0.29
EMPTY = [".", ""] * 4 + ["."]      # four empty diffusion columns between the inverters


def spec():
    n = ["VSS", "A@2", "X"] + EMPTY + ["Z", "B@9", "VSS"]
    p = ["VDD", "A@2", "X"] + EMPTY + ["Z", "B@9", "VDD"]
    last = len(n) - 1
    wires = [Wire(M1, "VSS", ["n0", "vss"]), Wire(M1, "VSS", [f"n{last}", "vss"]),
             Wire(M1, "VDD", ["p0", "vdd"]), Wire(M1, "VDD", [f"p{last}", "vdd"]),
             Wire(M1, "A", ["n1", "p1"]), Wire(M1, "B", [f"n{last - 1}", f"p{last - 1}"]),
             Wire(M1, "X", ["n2", "p2"]), Wire(M1, "Z", [f"n{last - 2}", f"p{last - 2}"]),
             Wire(M1, "X", [("n2", 2.52), ("t", 3, 6)], width=PIN_W),
             Wire(M1, "Z", [(f"n{last - 2}", 2.52), ("t", 8, 6)], width=PIN_W)]
    return CellSpec(name=NAME, family="test", ports={"A": "input", "B": "input", "X": "output", "Z": "output"},
                    N=n, P=p, wires=wires, pins={"A": (2, 5), "B": (9, 5), "X": (3, 6), "Z": (8, 6)},
                    sensitive_pairs=PAIRS)


def build():
    """-> (Builder, klayout Layout, klayout Cell)"""
    b = Builder(spec())
    b.build()
    ly, kc = b.to_klayout()
    return b, ly, kc
