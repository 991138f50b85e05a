"""The NORA carry tree the clock driver feeds (seed 000, eq. 6: even carries only).

Stage 1 (n-type, Clk1): per bit i  !g_i = NAND2_n(a_i, b_i), !p_i = NOR2_n(a_i, b_i)
(p = a|b), and the carry-in passes as !cin = NAND2_n(cin, cin).
Stage 2 (p-type, Clk2): bit pairs j -> position q = j+1, G = g_{2j+1} | p_{2j+1} g_{2j}
(OAI21_p on inverted inputs), P = p_{2j+1} p_{2j} (NOR2_p); position 0 holds cin.
Stages 3..S: prefix over positions 0..n/2 at distances 1, 2, 4, ...; n-type stages
AOI21_n / NAND2_n on true inputs, p-type stages OAI21_p / NOR2_p on inverted ones.
A position whose span reaches position 0 is final (its G is the carry into bit 2q)
and passes on through a NAND2/NOR2 with both inputs tied. S = log2 n + 2.

Stages alternate n (odd, clock CK) and p (even, clock CKN). A Gate names the cell,
its input nets by port and its output net; `evaluate` is the logic the tree must show.
"""
import math
from dataclasses import dataclass

N_CELLS = {"pass": "zt_nand2_n", "p": "zt_nand2_n", "g": "zt_aoi21_n", "nand": "zt_nand2_n", "nor": "zt_nor2_n"}
P_CELLS = {"pass": "zt_nor2_p", "p": "zt_nor2_p", "g": "zt_oai21_p"}


class TreeError(Exception):
    pass


@dataclass
class Gate:
    name: str
    cell: str
    stage: int          # 1..S
    inputs: dict        # port -> net
    out: str


def stages_for(n):
    if n < 2 or n & (n - 1):
        raise TreeError(f"carry tree width n={n}: must be a power of two >= 2")
    return int(math.log2(n)) + 2


def polarity(stage):
    """'n' (clock CK, evaluates on rising) for odd stages, 'p' (CKN) for even ones."""
    return "n" if stage % 2 else "p"


def build(n):
    """-> (gates, outputs): outputs maps position q to the final net (carry into bit 2q,
    inverted when the last stage is n-type)."""
    S = stages_for(n)
    m = n // 2
    gates = []

    def add(name, cell, stage, inputs, out):
        gates.append(Gate(name, cell, stage, inputs, out))
        return out

    # stage 1: bitwise !g, !p and the carry-in
    gb, pb = {}, {}
    for i in range(n):
        gb[i] = add(f"s1_g{i}", N_CELLS["nand"], 1, {"A": f"a{i}", "B": f"b{i}"}, f"s1_gb{i}")
        pb[i] = add(f"s1_p{i}", N_CELLS["nor"], 1, {"A": f"a{i}", "B": f"b{i}"}, f"s1_pb{i}")
    cinb = add("s1_c", N_CELLS["pass"], 1, {"A": "cin", "B": "cin"}, "s1_cinb")
    # stage 2: bit pairs (p-type, inverted inputs -> true outputs)
    G = {0: add("s2_g0", P_CELLS["pass"], 2, {"A": cinb, "B": cinb}, "s2_G0")}
    P = {}
    for j in range(m):
        q = j + 1
        G[q] = add(f"s2_g{q}", P_CELLS["g"], 2,
                   {"A1": pb[2 * j + 1], "A2": gb[2 * j], "B": gb[2 * j + 1]}, f"s2_G{q}")
        P[q] = add(f"s2_p{q}", P_CELLS["p"], 2, {"A": pb[2 * j + 1], "B": pb[2 * j]}, f"s2_P{q}")
    done = {0}
    d = 1
    for s in range(3, S + 1):
        cells = N_CELLS if polarity(s) == "n" else P_CELLS
        G2, P2, done2 = {}, {}, set(done)
        for q in range(m + 1):
            o = f"s{s}_G{q}"
            if q in done:
                G2[q] = add(f"s{s}_g{q}", cells["pass"], s, {"A": G[q], "B": G[q]}, o)
                continue
            if q - d < 0:
                raise TreeError(f"n={n}: position {q} has no partner at stage {s}")
            G2[q] = add(f"s{s}_g{q}", cells["g"], s, {"A1": P[q], "A2": G[q - d], "B": G[q]}, o)
            if q - d in done:
                done2.add(q)
            else:
                P2[q] = add(f"s{s}_p{q}", cells["p"], s, {"A": P[q], "B": P[q - d]}, f"s{s}_P{q}")
        G, P, done = G2, P2, done2
        d *= 2
    if done != set(range(m + 1)):
        raise TreeError(f"n={n}: positions {sorted(set(range(m + 1)) - done)} not final after {S} stages")
    return gates, G


FUNCS = {
    "zt_nand2_n": lambda i: 1 - (i["A"] & i["B"]),
    "zt_nor2_n": lambda i: 1 - (i["A"] | i["B"]),
    "zt_aoi21_n": lambda i: 1 - ((i["A1"] & i["A2"]) | i["B"]),
    "zt_nor2_p": lambda i: 1 - (i["A"] | i["B"]),
    "zt_nand2_p": lambda i: 1 - (i["A"] & i["B"]),
    "zt_oai21_p": lambda i: 1 - ((i["A1"] | i["A2"]) & i["B"]),
}


def evaluate(gates, inputs):
    """Evaluated value of every net for primary inputs {net: 0/1} (gates in stage order)."""
    v = dict(inputs)
    for g in gates:
        v[g.out] = FUNCS[g.cell]({p: v[net] for p, net in g.inputs.items()})
    return v


def carries(n, a, b, cin):
    """Reference: carry into bit k of a + b + cin, k = 0..n."""
    c = [cin]
    for i in range(n):
        ai, bi = (a >> i) & 1, (b >> i) & 1
        c.append((ai & bi) | ((ai | bi) & c[-1]))
    return c


def primary(n, a, b, cin):
    v = {"cin": cin}
    for i in range(n):
        v[f"a{i}"], v[f"b{i}"] = (a >> i) & 1, (b >> i) & 1
    return v


def precharge_value(stage):
    """Output value of a stage's gates while precharged: n-type 1, p-type 0."""
    return 1 if polarity(stage) == "n" else 0
