"""Hardened storage: the DICE latch (Calin, Nicolaidis, Velazco, IEEE TNS 43(6),
1996) and the toggle counter bit built on it.

Why DICE: four storage nodes X0..X3, each driven by a PMOS gated by the
previous node and an NMOS gated by the next one. A charge collected on one node
is restored by the other three; only a joint upset of X0 and X2, or of X1 and
X3, flips the state. Those are the cell's sensitive pairs (own rule RH.SD).

Layout: four units in ring order (gates X1, X2, X3, X0); a unit's N drain and
P drain sit on opposite sides of its gate, so X0/X2 and X1/X3 drains lie
2.5 um apart in each row. The four node nets each reach all units, so they
run as Metal2 horizontals on their own level with Metal3 (or Metal2)
verticals; the levels and layers were chosen so no two nets cross on one layer.
Via stacks carry 0.29 x 0.50 Metal2 pads (Mn.d). D runs on the single Metal1 track of the NMOS region (y = 1.26), CK on a Metal1
track of the PMOS region (y = 3.36) above the CK pads.
"""
from ..canvas import CellSpec, Wire
from .. import rules

M1, M2, M3 = "Metal1", "Metal2", "Metal3"
_R = rules.load()
KW = _R["sizing.keeper_w"]
WL = 0.50      # latch NMOS (pass and pull-down); writes through the pass beat the 0.30 PMOS
PIN_W = 0.29
YN, YP = 0.73, 4.26           # via rows on the NMOS / PMOS contacts


LAND = 0.43    # Metal1 landing on a one-contact column: M1.d 0.09 um2
M2_PAD = {YN: (0.77, 0.98), YP: (4.01, 4.22)}   # 0.29 x 0.50 Metal2 under a via stack: Mn.d 0.144 um2


def _stack(net, x, y0, y1):
    """From a contact (via1 + via2 at y0) up/down on Metal3 to the Metal2 level y1."""
    a, b = M2_PAD.get(y0, (y0 + 0.04, y0 + 0.25))
    return (Wire(M3, net, [(x, y0), (x, y1)], vias2=(0, 1)),
            Wire(M2, net, [(x, y0)], vias=(0,), land=LAND if y0 in (YN, YP) else None),
            Wire(M2, net, [(x, a), (x, b)], width=PIN_W))


def dice_latch():
    n = [" DB", f"D:{WL}", "VSS", f"X1:{WL}", "X0", f"CK:{WL}", "D|VSS", f"X2:{WL}", "X1", f"CK:{WL}",
         "DB|VSS", f"X3:{WL}", "X2", f"CK:{WL}", "D|VSS", f"X0:{WL}", "X3", f"CK:{WL}", "DB|VSS",
         f"X3:{WL}<", "Q"]
    n[0] = "DB"
    p = ["DB", f"D:{WL}", "VDD|X2", f"X1:{KW}", "VDD", ".", "X3", f"X2:{KW}", "VDD", ".",
         "X0", f"X3:{KW}", "VDD", ".", "X1", f"X0:{KW}", "VDD", ".", "VDD", f"X3:{WL}<", "Q"]
    w = [Wire(M1, "VSS", [a, "vss"]) for a in ("n2", "n6R", "n10R", "n14R", "n18R")]
    w += [Wire(M1, "VDD", [a, "vdd"]) for a in ("p2L", "p4", "p8", "p12", "p16", "p18")]
    w += [Wire(M1, net, [f"n{i}", f"p{i}"]) for net, i in
          (("D", 1), ("X1", 3), ("X2", 7), ("X3", 11), ("X0", 15), ("X3", 19))]
    # D: the NMOS-region Metal1 track
    w += [Wire(M1, "D", ["n1", ("n1", 1.26), ("n14L", 1.26)]),
          Wire(M1, "D", ["n6L", ("n6L", 1.26)]), Wire(M1, "D", ["n14L", ("n14L", 1.26)])]
    # CK: pads up to the PMOS-region Metal1 track
    w += [Wire(M1, "CK", [f"n{i}", (f"n{i}", 3.36)]) for i in (5, 9, 13, 17)]
    w += [Wire(M1, "CK", [("n5", 3.36), ("n17", 3.36)])]
    # Q: inverter output strap and pin stub
    w += [Wire(M1, "Q", ["n20", "p20"]), Wire(M1, "Q", [("n20", 2.10), ("t", 18, 5)], width=PIN_W)]
    # X3 on Metal2 at y = 0.30
    w += [Wire(M2, "X3", [("p6", 0.30), ("n19", 0.30)]),
          Wire(M2, "X3", [("n16", YN), ("n16", 0.30)], vias=(0,), land=LAND),
          Wire(M2, "X3", [("n19", 1.68), ("n19", 0.30)], vias=(0,)),
          *_stack("X3", "p6", YP, 0.30), *_stack("X3", "n11", 2.94, 0.30)]
    # X0 on Metal2 at y = 2.52
    w += [Wire(M2, "X0", [("n4", 2.52), ("n15", 2.52)], vias=(1,)),
          Wire(M2, "X0", [("p10", YP), ("p10", 2.52)], vias=(0,), land=LAND),
          *_stack("X0", "n4", YN, 2.52)]
    # X1 on Metal2 at y = 2.10
    w += [Wire(M2, "X1", [("n3", 2.10), ("p14", 2.10)], vias=(0,)),
          *_stack("X1", "n8", YN, 2.10), *_stack("X1", "p14", YP, 2.10)]
    # X2 on Metal2 at y = 1.68
    w += [Wire(M2, "X2", [("p2R", 1.68), ("n12", 1.68)]),
          Wire(M2, "X2", [("n7", 1.68)], vias=(0,)),
          Wire(M2, "X2", [("n12", YN), ("n12", 1.68)], vias=(0,), land=LAND),
          *_stack("X2", "p2R", YP, 1.68)]
    # DB on Metal2 at y = 4.68
    w += [Wire(M2, "DB", [("n0", 4.68), ("n18L", 4.68)]),
          Wire(M2, "DB", [("n0", YN), ("n0", 4.68)], vias=(0,), land=LAND),
          Wire(M2, "DB", [("p0", YP)], vias=(0,), land=LAND),
          Wire(M2, "DB", [("n18L", YN), ("n18L", 4.68)], vias=(0,), land=LAND),
          *_stack("DB", "n10L", YN, 4.68)]
    # _stack's Metal3 wire of a strap start: the strap via is Via1, the stack adds Via2
    return CellSpec(
        name="zt_dice_latch", family="seq", kind="latch", clock="CK",
        ports={"D": "input", "CK": "input", "Q": "output"},
        function={"Q": "IQ"},
        N=n, P=p, wires=w, pins={"D": (3, 3), "CK": (7, 8), "Q": (18, 5)},
        sensitive_pairs=(("X0", "X2"), ("X1", "X3")),
    )


CELLS = [dice_latch]
