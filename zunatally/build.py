"""Generate every cell (or CELL=...) into build/gds/<cell>.gds and the merged
library build/gds/zuna_tally.gds. Files are only rewritten when their bytes
change, so make stays quick when nothing changed.

usage: python -m zunatally.build [--out build/gds] [cell ...]
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from . import library, rules, runs
from .canvas import Builder, CellError, Template

ROOT = Path(__file__).resolve().parent.parent


def save_opts():
    o = kdb.SaveLayoutOptions()
    o.format = "GDS2"
    o.gds2_write_timestamps = False
    return o


def write_if_changed(ly, path, cell=None):
    path = Path(path)
    fd, tmp = tempfile.mkstemp(suffix=".tmp.gds", prefix=path.stem + ".", dir=path.parent)
    os.close(fd)
    tmp = Path(tmp)         # one per writer: threads and processes building the same cell must not share it
    o = save_opts()
    if cell is not None:
        o.select_cell(cell.cell_index())
    ly.write(str(tmp), o)
    if path.exists() and path.read_bytes() == tmp.read_bytes():
        tmp.unlink()
        return False
    tmp.replace(path)
    return True


def build_cell(name, tpl=None):
    spec = library.get(name)
    b = Builder(spec, tpl)
    b.build()
    ly, kc = b.to_klayout()
    return b, ly, kc


def cell_gds(name):
    """Fresh GDS of one cell in the shared build/gds (only rewritten when its bytes change;
    atomic, so benches side by side may ask for the same cell)."""
    out = runs.shared("gds")
    out.mkdir(parents=True, exist_ok=True)
    _, ly, _ = build_cell(name)
    g = out / f"{name}.gds"
    write_if_changed(ly, g)
    return g


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(runs.shared("gds")))   # shared: atomic, bytes fixed by the checkout
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        tpl = Template(rules.load())
        names = a.cells or library.names()
        for n in names:
            library.get(n)   # unknown names fail before anything is written
    except (rules.RuleError, library.UnknownCell) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    merged = kdb.Layout()
    merged.dbu = 0.001
    for k, n in enumerate(names, 1):
        try:
            b, ly, kc = build_cell(n, tpl)
        except CellError as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        changed = write_if_changed(ly, out / f"{n}.gds")
        mc = merged.create_cell(n)
        mc.copy_tree(kc)
        print(f"[{k}/{len(names)}] {n:<14} {b.sites:>3} sites {b.W:6.2f} x {tpl.H:.2f} um"
              f"  {'written' if changed else 'unchanged'}", flush=True)
    if not a.cells:
        write_if_changed(merged, out / "zuna_tally.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
