"""Regenerate the library views into lib/ (or --out DIR): LEF, Liberty for
every corner of the rule table, Verilog. Characterisation results are reused
from build/char when their inputs are unchanged.

usage: python -m zunatally.views [-j N] [--out DIR] [--corner NAME ...]
"""
import argparse
import sys
from pathlib import Path

from .. import library, rules
from ..char import config, logic, netlist, ngspice, plan, run as char_run
from . import layout, lef, liberty, verilog

ROOT = Path(__file__).resolve().parents[2]


def paths(out, corners):
    out = Path(out)
    p = {"lef": out / "lef" / "zuna_tally.lef", "v": out / "verilog" / "zuna_tally.v"}
    for c in corners:
        p[c.name] = out / "lib" / f"{liberty.libname(c)}.lib"
    return p


def write_if_changed(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.read_text() == text:
        return False
    path.write_text(text)
    return True


def generate(out, corners, jobs=2, cells=None, quiet=False):
    cells = cells or library.names()
    r = rules.load()
    p = paths(out, corners)
    say = (lambda *a: None) if quiet else (lambda *a: print(*a, flush=True))
    texts = {"v": verilog.write(cells)}
    say("[views] layout -> LEF")
    layouts = {c: layout.cell(c) for c in cells}
    texts["lef"] = lef.write(cells, layouts, r)
    areas = {c: layouts[c].boundary.width() * layouts[c].boundary.height() for c in cells}
    res = char_run.characterise(cells, corners, jobs, quiet=quiet)
    for c in corners:
        texts[c.name] = liberty.write(c, {cell: res[(cell, c.name)] for cell in cells}, areas, cells)
    rows = []
    for k, path in p.items():
        changed = write_if_changed(path, texts[k])
        rows.append((path, changed, len(texts[k])))
    say(f"\n{'view':<48} {'bytes':>9}  state")
    for path, changed, n in rows:
        say(f"{str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path):<48} {n:>9}  "
            f"{'written' if changed else 'unchanged'}")
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--out", default=str(ROOT / "lib"))
    ap.add_argument("--corner", action="append")
    a = ap.parse_args(argv)
    try:
        generate(a.out, config.corners(names=a.corner), a.jobs)
    except (library.UnknownCell, config.ConfigError, netlist.NetlistError, plan.PlanError, ngspice.SimError,
            char_run.CharError, logic.LogicError, verilog.MissingModel, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
