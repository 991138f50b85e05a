"""No library cell equals a kit cell: XOR of Activ (1/0), GatPoly (5/0) and
Metal1 (8/0) of every library cell against every cell of the kit's
sg13g2_stdcell GDS, both aligned at the lower-left corner of their
prBoundary, the kit cell in R0, FN, FS and R180. A pair whose XOR is empty on
all three layers is a copy of a kit cell. Reports the smallest XOR area per
cell (reports/kitxor.md with --report).

usage: python -m zunatally.checks.kitxor [--gds build/gds/zuna_tally.gds] [--report] [cell ...]
"""
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .. import kit, runs

ROOT = Path(__file__).resolve().parent.parent.parent
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
PRB = [(189, 0), (189, 4)]          # ours, the kit's
# name -> klayout (rotation, mirror at x axis); FN mirrors x, FS mirrors y
ORIENT = {"R0": (0, False), "FN": (2, True), "FS": (0, True), "R180": (2, False)}


def _prb(ly, cell):
    for ln, dt in PRB:
        li = ly.find_layer(ln, dt)
        if li is not None:
            b = cell.bbox_per_layer(li)
            if not b.empty():
                return b
    return None


def shapes(ly, cell, orient="R0"):
    """-> {layer: Region} of the cell in orientation, prBoundary lower-left at 0,0."""
    prb = _prb(ly, cell)
    if prb is None:
        raise ValueError(f"{cell.name}: no prBoundary (189/0 or 189/4)")
    t = kdb.Trans(*ORIENT[orient], 0, 0)
    b = prb.transformed(t)
    t = kdb.Trans(-b.left, -b.bottom) * t
    out = {}
    for name, (ln, dt) in LAYERS.items():
        li = ly.find_layer(ln, dt)
        reg = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out[name] = reg.transformed(t).merged()
    return out


def kit_shapes(path=None):
    ly = kdb.Layout()
    ly.read(str(path or kit.stdcell("gds", "sg13g2_stdcell.gds")))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ValueError(f"kit GDS dbu {ly.dbu} != 0.001")
    out = {}
    for c in ly.each_cell():
        if _prb(ly, c) is None:
            continue
        out[c.name] = {o: shapes(ly, c, o) for o in ORIENT}
    return out


def compare(ours, kitset, dbu=0.001):
    """ours: {layer: Region} -> (min XOR area um2, kit cell, orientation, per-layer areas)."""
    best = None
    for name, orients in kitset.items():
        for o, ks in orients.items():
            per = {ln: (ours[ln] ^ ks[ln]).area() for ln in LAYERS}
            a = sum(per.values())
            if best is None or a < best[0]:
                best = (a, name, o, per)
    a, name, o, per = best
    return a * dbu * dbu, name, o, {k: v * dbu * dbu for k, v in per.items()}


def run(gds, cells=None, kit_gds=None):
    ly = kdb.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ValueError(f"{gds}: dbu {ly.dbu} != 0.001")
    kitset = kit_shapes(kit_gds)
    names = cells or _library_order([c.name for c in ly.top_cells()])
    rows = []
    for k, n in enumerate(names, 1):
        c = ly.cell(n)
        if c is None:
            raise ValueError(f"{gds}: no cell {n}")
        area, kname, o, per = compare(shapes(ly, c), kitset)
        rows.append({"cell": n, "area": area, "kit": kname, "orient": o, "per": per, "ok": area > 0})
        print(f"[{k}/{len(names)}] {n:<16} nearest {kname} {o:<4} XOR {area:8.3f} um2"
              f"{'' if area > 0 else '  EQUAL TO A KIT CELL'}", flush=True)
    return rows, len(kitset)


def _library_order(names):
    from .. import library
    known = library.names()
    return sorted(names, key=lambda n: (known.index(n) if n in known else len(known), n))


def table(rows):
    head = ("cell", "nearest kit cell", "orientation", "min XOR um2", "Activ", "GatPoly", "Metal1", "verdict")
    body = [(r["cell"], r["kit"], r["orient"], f"{r['area']:.3f}",
             *(f"{r['per'][ln]:.3f}" for ln in LAYERS), "differs" if r["ok"] else "EQUAL")
            for r in rows]
    w = [max(len(str(t[i])) for t in [head] + body) for i in range(len(head))]
    fmt = lambda t: "| " + " | ".join(str(v).ljust(w[i]) for i, v in enumerate(t)) + " |"
    return [fmt(head), "|" + "|".join("-" * (x + 2) for x in w) + "|"] + [fmt(t) for t in body]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=str(runs.shared("gds", "zuna_tally.gds")))
    ap.add_argument("--kit-gds", default=None)
    ap.add_argument("--report", action="store_true", help="write reports/kitxor.md")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        if not Path(a.gds).is_file():
            raise ValueError(f"{a.gds}: no such file (run `make gds`)")
        rows, nkit = run(a.gds, a.cells or None, a.kit_gds)
    except (ValueError, kit.KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    lines = table(rows)
    print("\n".join(lines))
    bad = [r["cell"] for r in rows if not r["ok"]]
    summary = (f"{len(rows)} cells x {nkit} kit cells x {len(ORIENT)} orientations: "
               + (f"EQUAL to a kit cell: {', '.join(bad)}" if bad else "no cell equals a kit cell"))
    print(summary)
    if a.report:
        md = ["# Kit-cell XOR", "",
              "Regenerated by `python -m zunatally.checks.kitxor --report` on build/gds/zuna_tally.gds.",
              "XOR of Activ, GatPoly and Metal1 of each library cell against every cell of the kit's",
              "sg13g2_stdcell.gds, aligned at the prBoundary lower-left, kit cell in R0/FN/FS/R180;",
              "the smallest XOR area (sum of the three layers) and where it was found. An empty XOR",
              "(0) would mean the cell is a kit cell. Note: our rows are 5.04 um with rails and guard",
              "rings, the kit's 3.78 um, so the rails alone keep every XOR non-empty; the nearest kit",
              "cell is mostly a small fill (the XOR is then about our own drawn area).", ""] + lines + ["", summary + "."]
        (ROOT / "reports").mkdir(exist_ok=True)
        (ROOT / "reports" / "kitxor.md").write_text("\n".join(md) + "\n")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
