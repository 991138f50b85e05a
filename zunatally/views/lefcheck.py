"""LEF against layout: every PIN of every MACRO must be exactly the metal of
its net in the layout (on each pin layer, LEF rectangles XOR layout shapes is
empty), and the MACRO SIZE must be the prBoundary. A pin moved, grown or cut
in the LEF shows up as a difference.

usage: python -m zunatally.views.lefcheck LEF [--gds DIR]   (default: layouts built by the generator)
"""
import argparse
import sys

import klayout.db as kdb

from .. import library
from . import layout as L
from .lef import PIN_LAYERS


def parse(text):
    """-> {macro: {"size": (w, h), "pins": {pin: {layer: [(x0, y0, x1, y1), ...]}}}}"""
    macros = {}
    cur = pin = layer = None
    in_obs = False
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("#"):
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], {"size": None, "pins": {}})
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin, in_obs = cur["pins"].setdefault(t[1], {}), False
        elif t[0] == "OBS":
            in_obs, pin = True, None
        elif t[0] == "LAYER" and pin is not None and not in_obs:
            layer = pin.setdefault(t[1], [])
        elif t[0] == "RECT" and pin is not None and not in_obs:
            layer.append(tuple(float(v) for v in t[1:5]))
        elif t[0] == "END" and len(t) > 1 and t[1] == next((k for k, v in macros.items() if v is cur), None):
            cur = pin = None
    return macros


def check(lef_text, layouts):
    """layouts: {cell: CellLayout} -> list of problems (empty: the LEF is the layout)."""
    problems = []
    macros = parse(lef_text)
    for cell, cl in layouts.items():
        m = macros.get(cell)
        if m is None:
            problems.append(f"{cell}: no MACRO in the LEF")
            continue
        b = cl.boundary
        if m["size"] is None or abs(m["size"][0] - b.width()) > 1e-6 or abs(m["size"][1] - b.height()) > 1e-6:
            problems.append(f"{cell}: LEF SIZE {m['size']} is not the prBoundary {b.width():.3f} x {b.height():.3f}")
        dbu = cl.dbu
        want = set(library.get(cell).ports) | {"VDD", "VSS"} if cell in library.names() else set()
        for pin in sorted(want - set(m["pins"])):
            problems.append(f"{cell}: port {pin} has no PIN in the LEF")
        for pin, layers in sorted(m["pins"].items()):
            net = cl.nets.get(pin)
            if net is None:
                problems.append(f"{cell}: LEF pin {pin} has no labelled net in the layout")
                continue
            for lay in PIN_LAYERS:
                lef_reg = kdb.Region()
                for x0, y0, x1, y1 in layers.get(lay, []):
                    lef_reg.insert(kdb.DBox(x0, y0, x1, y1).to_itype(dbu))
                lay_reg = net.get(lay, kdb.Region())
                diff = lef_reg.merged() ^ lay_reg.merged()
                if not diff.is_empty():
                    bb = diff.bbox().to_dtype(dbu)
                    problems.append(f"{cell}: pin {pin} on {lay}: LEF and layout differ by "
                                    f"{diff.area() * dbu * dbu:.4f} um2 around {bb}")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lef")
    ap.add_argument("--gds", help="directory of <cell>.gds (default: build the cells)")
    a = ap.parse_args(argv)
    text = open(a.lef).read()
    cells = list(parse(text))
    layouts = {c: (L.read_gds(f"{a.gds}/{c}.gds", c) if a.gds else L.cell(c)) for c in cells}
    problems = check(text, layouts)
    for p in problems:
        print(p)
    print(f"lef-vs-layout: {len(cells)} macros, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
