"""The ORFS platform overlay "zuna_tally", generated at build time into
build/platform/zuna_tally/ from zunatally/pnr/templates/. Values come from
the rule table (site, pitches, rail), the library (tie, buffer, fill cells,
chosen by kind and function so new cells plug in) and the kit paths; the kit's
tech LEF, .lyt and layer map are referenced where they lie, never copied.

usage: python -m zunatally.pnr.platform [--views DIR]
"""
import argparse
import os
import re
import sys
from pathlib import Path

from .. import kit, library, rules, runs
from . import views as V

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = Path(__file__).resolve().parent / "templates"
FILES = ["config.mk", "pdn.tcl", "make_tracks.tcl", "tapcell.tcl", "fastroute.tcl", "setRC.tcl"]
FIELD = re.compile(r"@([A-Z0-9_]+)@")


class PlatformError(Exception):
    pass


def out_dir():
    """Where the platform is generated (build/platform/zuna_tally unless ZT_RUN_ROOT, zunatally.runs)."""
    return runs.folder("platform", "zuna_tally")


def flow_home():
    fh = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(fh) / "Makefile").is_file():
        raise PlatformError(f"{fh}: OpenROAD-flow-scripts not found (set FLOW_HOME)")
    return Path(fh)


def stock_platform():
    p = flow_home() / "platforms" / "ihp-sg13g2"
    if not (p / "setRC.tcl").is_file():
        raise PlatformError(f"{p}: stock ihp-sg13g2 platform not found")
    return p


def lef_widths(lef):
    """{macro: width} from a LEF file."""
    out, cur = {}, None
    for line in Path(lef).read_text().splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            cur = t[1]
        elif t[:1] == ["END"] and len(t) == 2 and t[1] == cur:
            cur = None
        elif cur and t[:1] == ["SIZE"]:
            out[cur] = float(t[1])
    return out


def cell_roles(widths):
    """Tie, buffer and fill cells of the library, by kind and function."""
    ties, bufs, fills = {}, [], []
    for n in library.names():
        s = library.get(n)
        if n not in widths:
            raise PlatformError(f"LEF has no MACRO {n}: regenerate the views (python -m zunatally.views)")
        if s.kind == "tie":
            (port, value), = s.function.items()
            ties[value] = (n, port)
        elif s.kind == "fill":
            fills.append(n)
        elif s.kind == "comb" and len(s.ports) == 2:
            ins = [p for p, d in s.ports.items() if d == "input"]
            outs = [p for p, d in s.ports.items() if d == "output"]
            if len(ins) == 1 and len(outs) == 1 and s.function.get(outs[0]) == ins[0]:
                bufs.append((widths[n], n, ins[0], outs[0]))
    for v in ("1", "0"):
        if v not in ties:
            raise PlatformError(f"library has no tie cell with constant {v}")
    if not bufs:
        raise PlatformError("library has no buffer (comb cell Y = A)")
    if not fills:
        raise PlatformError("library has no fill cell")
    bufs.sort()
    return {"tiehi": ties["1"], "tielo": ties["0"], "min_buf": bufs[0][1:], "cts_buf": bufs[-1][1],
            "fill": sorted(fills, key=lambda n: (-widths[n], n))}


def fields(v, out):
    r = rules.load()
    st = stock_platform()
    kt = kit.pdk_root() / "libs.tech" / "klayout" / "tech"
    roles = cell_roles(lef_widths(v["lef"]))
    H, m1, m2 = r["template.row_height"], r["template.m1_track_pitch"], r["template.m2_track_pitch"]
    if abs(H / m1 - r["template.tracks_per_row"]) > 1e-9 or abs(m2 - r["template.site_width"]) > 1e-9:
        raise PlatformError(f"{rules.DEFAULT}: row_height / m1_track_pitch != tracks_per_row "
                            "or m2_track_pitch != site_width")
    mb = roles["min_buf"]
    return {
        "TECH_LEF": kit.stdcell("lef", "sg13g2_tech.lef"), "SC_LEF": v["lef"],
        "TYP_LIB": v["typ"], "SLOW_LIB": v["slow"], "GDS": v["gds"], "CDL": Path(out) / "zuna_tally.cdl",
        "TIEHI": " ".join(roles["tiehi"]), "TIELO": " ".join(roles["tielo"]),
        "MIN_BUF": " ".join(mb), "MIN_BUF_CELL": mb[0], "CTS_BUF": roles["cts_buf"],
        "FILL": " ".join(roles["fill"]), "SITE": r["template.site_name"],
        "KIT_ORFS": st, "LYT": kt / "sg13g2.lyt", "MAP": kt / "sg13g2.map", "VDD": r["library.vdd"],
        "M1_PITCH": m1, "M2_PITCH": m2, "ROW_HEIGHT": H, "TRACKS": r["template.tracks_per_row"],
        "RAIL_WIDTH": r["template.rail_width"],
    }


def render(text, values, name):
    def sub(m):
        if m.group(1) not in values:
            raise PlatformError(f"{TEMPLATES / name}: unknown field @{m.group(1)}@")
        return str(values[m.group(1)])
    return FIELD.sub(sub, text)


def cdl_text():
    parts = ["* zuna_tally: hand-written schematics cells/<cell>/<cell>.cdl, concatenated by zunatally.pnr.platform"]
    for n in library.names():
        p = ROOT / "cells" / n / f"{n}.cdl"
        if not p.is_file():
            raise PlatformError(f"{p}: no hand-written schematic for cell {n}")
        parts.append(p.read_text().rstrip("\n"))
    return "\n".join(parts) + "\n"


def write(v, out=None):
    """Render every template into out (default out_dir()); -> out."""
    out = Path(out or out_dir())
    out.mkdir(parents=True, exist_ok=True)
    values = fields(v, out)
    for f in FILES:
        text = render((TEMPLATES / f).read_text(), values, f)
        dst = out / f
        if not dst.is_file() or dst.read_text() != text:
            dst.write_text(text)
    (out / "zuna_tally.cdl").write_text(cdl_text())
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--views", help="directory with lef/ and lib/ (default: lib/, else generated into build/)")
    a = ap.parse_args(argv)
    try:
        v = V.locate(a.views)
        out = write(v)
    except (PlatformError, V.ViewsError, kit.KitError, rules.RuleError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"platform written: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
