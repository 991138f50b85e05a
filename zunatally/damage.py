"""Damaged copies made from a fresh build, each of which a named check must
catch. A damage is one function that writes its artefacts into build/damage/
and returns what to run; `run_all()` reports caught / not caught.

usage: python -m zunatally.damage [name ...]
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import build, rules
from .checks import drc, lvs

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "damage"


@dataclass
class Damage:
    name: str
    cell: str
    what: str
    check: str          # the check that must catch it
    make: object        # fn(workdir) -> dict of paths
    caught: object      # fn(paths, workdir) -> (bool, detail)


def _fresh(cell, workdir):
    b, ly, kc = build.build_cell(cell)
    g = workdir / f"{cell}.gds"
    build.write_if_changed(ly, g)
    return ly, kc, g


def _write(ly, path):
    ly.write(str(path), build.save_opts())


# ---- geometric damages ------------------------------------------------------------
def m1_space_cut(cell, workdir):
    """Grow one Metal1 shape toward its nearest neighbour of another polygon
    until the gap is 0.01 um below M1.b."""
    ly, kc, _ = _fresh(cell, workdir)
    li = ly.layer(8, 0)
    dbu = ly.dbu
    m1 = kdb.Region(kc.shapes(li)).merged()
    rule = round(0.18 / dbu)
    for d in range(rule, rule + round(0.6 / dbu), 5):
        pairs = m1.space_check(d + 1, False, kdb.Metrics.Projection)
        if not pairs.is_empty():
            break
    ep = next(iter(pairs.each()))
    e1, e2 = ep.first, ep.second
    gap = round(e1.distance_abs(e2.p1)) if e1.dx() == 0 or e1.dy() == 0 else d
    grow = gap - (rule - 10)     # the new gap: 0.17 um, on the 5 nm grid
    b1 = e1.bbox()
    if e1.dx() == 0:       # vertical edge: grow in x toward e2
        sgn = 1 if e2.p1.x > e1.p1.x else -1
        box = kdb.Box(min(b1.left, b1.left + sgn * grow), b1.bottom, max(b1.right, b1.right + sgn * grow), b1.top)
    else:
        sgn = 1 if e2.p1.y > e1.p1.y else -1
        box = kdb.Box(b1.left, min(b1.bottom, b1.bottom + sgn * grow), b1.right, max(b1.top, b1.top + sgn * grow))
    kc.shapes(li).insert(box)
    g = workdir / f"{cell}_m1cut.gds"
    _write(ly, g)
    return {"gds": g, "top": cell, "where": f"{box.to_dtype(dbu)}"}


def drc_catches(rule_prefix):
    def f(paths, workdir):
        r = drc.run(paths["gds"], workdir / "drc", paths["top"])
        hit = [x for x in r.get("rules", []) if x.startswith(rule_prefix)]
        return bool(hit), f"kit DRC: {r['errors']} errors {','.join(r.get('rules', []))}"
    return f


# ---- schematic damages ------------------------------------------------------------
def swap_schematic_nets(cell, a, b, workdir):
    """The hand-written schematic with nets a and b exchanged on every device line."""
    src = ROOT / "cells" / cell / f"{cell}.cdl"
    out = []
    for line in src.read_text().splitlines():
        if line[:1].upper() == "M":
            toks = line.split()
            toks[1:5] = [b if t == a else a if t == b else t for t in toks[1:5]]
            line = " ".join(toks)
        out.append(line)
    p = workdir / f"{cell}_swap_{a}_{b}.cdl"
    p.write_text("\n".join(out) + "\n")
    _, _, g = _fresh(cell, workdir)
    return {"gds": g, "cdl": p, "top": cell}


def lvs_catches(paths, workdir):
    r = lvs.run(paths["gds"], paths["cdl"], workdir / "lvs", paths["top"])
    return r["verdict"] == "mismatch", f"kit LVS: {r['verdict']}"


DAMAGES = [
    Damage("m1-space-cut", "zt_inv_x1", "a Metal1 gap cut to 0.17 um (M1.b is 0.18)", "kit DRC M1.b",
           lambda w: m1_space_cut("zt_inv_x1", w), drc_catches("M1.")),
    Damage("schematic-swap", "zt_buf_x2", "nets A and nA swapped in the schematic", "kit LVS",
           lambda w: swap_schematic_nets("zt_buf_x2", "A", "nA", w), lvs_catches),
]


def run(d: Damage):
    w = OUT / d.name
    w.mkdir(parents=True, exist_ok=True)
    paths = d.make(w)
    ok, detail = d.caught(paths, w)
    return ok, detail


def main(argv=None):
    names = argv if argv is not None else sys.argv[1:]
    todo = [d for d in DAMAGES if not names or d.name in names]
    bad = 0
    for k, d in enumerate(todo, 1):
        ok, detail = run(d)
        bad += not ok
        print(f"[{k}/{len(todo)}] {d.name:<16} {d.cell:<12} {'caught' if ok else 'NOT CAUGHT'} by {d.check}: {detail}",
              flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
