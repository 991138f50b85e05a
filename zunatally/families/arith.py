"""Static arithmetic cells: the sum cell of the binary-tree adder.

zt_sum2 (seed 000, section II after eq. 6): the tree computes only the even
carries c_2k; the odd carry and the two sum bits of a bit pair (2k, 2k+1) come
from a 2-bit ripple:  CO = G0 | P0&C  (c_2k+1),  S0 = H0 ^ C,  S1 = H1 ^ CO.

Topology (28 transistors, every gate static complementary CMOS):
  nCO = AOI21(P0&C | G0), CO = INV(nCO)
  S0  = AOI21(H0&C | t0) with t0 = NOR2(H0, C)          = H0 ^ C
  S1  = OAI21((H1|nCO) & t1) with t1 = NAND2(H1, nCO)   = !(H1 ^ nCO) = H1 ^ CO
Why this one: each output is driven by a restoring gate with full-rail pull-up
and pull-down networks, so no output is a pass (transmission-gate) node whose
level and drive depend on the input driver; a charge upset on any node is
restored by the static network. The NOR2/NAND2 + AOI21/OAI21 XOR needs no
complemented inputs (an AOI22 XOR needs four input inverters), and S1 takes
nCO straight from the AOI21, so C -> S1 is three gates (AOI21, NAND2, OAI21),
not four through CO.

Sizes: every NMOS sizing.arith_wn, every PMOS sizing.arith_wp (rule table).

Layout: left to right XOR0 (S0) | AOI21 (nCO) | INV (CO) + XNOR1 (S1), with
active breaks where diffusion cannot be shared. The one NMOS-region Metal1
track (y = 1.26) carries H0, nCO and H1 in separate spans; the PMOS-region
track (y = 3.36) carries t0 and nCO. C runs on Metal2 at y = 1.68 over its
three gate pads; short Metal2 links (k, k2, k1 at the contact rows, t0, t1, CO,
S0, S1) cross the middle. Input pins sit on the gate straps at j = 6
(y = 2.52); no Metal2 of the cell lies within reach of a router Via1+Via2
stack on them. S0 and CO are Metal2 verticals on a track, S1 a Metal1 vertical
at the right edge.
"""
from ..canvas import CellSpec, Wire
from .. import rules

M1, M2 = "Metal1", "Metal2"
LAND = 0.43           # Metal1 landing of a via on a one-contact column (M1.d 0.09 um2)


def sum2():
    # the rule table is read when the cell is made, not at import: a broken
    # table then fails with the one-line RuleError of the caller
    r = rules.load()
    WN, WP = r["sizing.arith_wn"], r["sizing.arith_wp"]
    YN = 3 * r["template.m1_track_pitch"]    # NMOS-region Metal1 track, 1.26
    YP = 8 * r["template.m1_track_pitch"]    # PMOS-region Metal1 track, 3.36

    def T(k):
        return round(k * r["template.m2_track_pitch"], 4)

    n = ["VSS", "t0", "S0", "H0", "~m", "C", "VSS", "H0@7", "t0", "C@8", "VSS",
         "C@10", "~ma", "P0@11", "nCO+", "G0@12", "VSS|CO+", "nCO", "VSS",
         "H1@16", "~n1", "nCO@17", "t1|k1", "nCO", "VSS", "H1", "k1", "t1", "S1"]
    p = ["S0", "t0", "k", "H0", "VDD", "C", "k|VDD", "H0@7", "~n", "C@8", "t0|k2",
         "C@10", "VDD", "P0@11", "k2+", "G0@12", "nCO|CO+", "nCO", "VDD",
         "H1@16", "t1", "nCO@17", "VDD", "nCO", "~m1", "H1", "S1", "t1", "VDD"]
    gates = [(n[i].split("@")[0], i) for i in range(1, len(n), 2)]
    w = [Wire(M1, "VSS", [a, "vss"]) for a in ("n0", "n6", "n10", "n16L", "n18", "n24")]
    w += [Wire(M1, "VDD", [a, "vdd"]) for a in ("p4", "p6R", "p12", "p18", "p22", "p28")]
    w += [Wire(M1, net, [f"n{i}", f"p{i}"]) for net, i in gates]
    # NMOS-region track: H0 (cols 3-7), nCO (drain 14 to gate 17), H1 (cols 19-25)
    w += [Wire(M1, "H0", ["n3", ("n3", YN), ("n7", YN), "n7"]),
          Wire(M1, "nCO", ["n14", ("n14", YN), ("n17", YN), "n17"]),
          Wire(M1, "H1", ["n19", ("n19", YN), ("n25", YN), "n25"])]
    # PMOS-region track: t0 (gate 1 to drain 10L, down between C pads 9 and 11),
    # nCO (drain 16L, gates 17, 21, 23)
    w += [Wire(M1, "t0", ["p1", ("p1", YP), (T(9), YP), (T(9), 1.20)]),
          Wire(M1, "t0", ["p10L", ("p10L", YP)]),
          Wire(M2, "t0", ["n8", (T(9), "n8"), (T(9), 1.20)], vias=(0,), land=LAND),
          Wire(M2, "t0", [(T(9), 1.20)], vias=(0,)),
          Wire(M1, "nCO", ["p16L", ("p16L", YP), ("p23", YP), "p23"]),
          Wire(M1, "nCO", ["p17", ("p17", YP)]),
          Wire(M1, "nCO", ["p21", ("p21", YP)])]
    # C on Metal2 over its three gate pads
    w += [Wire(M2, "C", [("n5", 1.68), ("n11", 1.68)], vias=(0, 1)),
          Wire(M2, "C", [("n9", 1.68)], vias=(0,))]
    # PMOS parallel-pair nodes on Metal2 along the upper contact row
    w += [Wire(M2, "k", ["p2^", "p6L^"], vias=(0, 1)),
          Wire(M2, "k2", ["p10R^", "p14^"], vias=(0, 1)),
          Wire(M2, "k1", ["n22R", "n26"], vias=(0, 1), land=LAND)]
    # outputs
    w += [Wire(M2, "S0", ["n2", (T(1), "n2"), (T(1), "p0^"), "p0^"], vias=(0, 3), land=LAND),
          Wire(M2, "CO", ["n16R", (T(14), "n16R"), (T(14), "p16R^"), "p16R^"], vias=(0, 3), land=LAND),
          Wire(M1, "S1", ["n28", (T(22), "n28")], width=0.26),
          Wire(M1, "S1", [(T(22), "n28"), (T(22), 3.00)]),
          Wire(M2, "S1", [(T(22), 3.00), (T(22), "p26^"), "p26^"], vias=(0, 2))]
    # t1: NAND drains (22L, 20) and the OAI21 gate 27
    w += [Wire(M2, "t1", ["n22L", ("n22L", "p20^"), "p20^"], vias=(0, 2), land=LAND),
          Wire(M2, "t1", [("n22L", 2.52), ("n27", 2.52)], vias=(1,))]
    return CellSpec(
        name="zt_sum2", family="arith", kind="comb",
        ports={"C": "input", "P0": "input", "G0": "input", "H0": "input", "H1": "input",
               "CO": "output", "S0": "output", "S1": "output"},
        function={"CO": "(G0|(P0&C))", "S0": "(H0^C)", "S1": "(H1^(G0|(P0&C)))"},
        N=n, P=p, wires=w, wn=WN, wp=WP, extra_left=0.30,
        pins={"H0": (7, 6), "C": (10, 6), "P0": (11, 6), "G0": (12, 6), "H1": (16, 6),
              "S0": (1, 5, M2), "CO": (14, 5, M2), "S1": (22, 4)},
    )


CELLS = [sum2]
