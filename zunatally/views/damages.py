"""Damaged copies of the views for zunatally/damage.py: a LEF pin moved off
its layout shape (caught by lefcheck), a Liberty delay table halved (caught
by the re-simulation check, zunatally/char/resim.py)."""
import re
from pathlib import Path

from .. import rules
from ..char import config, resim
from . import layout as L
from . import lefcheck

ROOT = Path(__file__).resolve().parents[2]
LEF = ROOT / "lib" / "lef" / "zuna_tally.lef"


def _lib(corner):
    return ROOT / "lib" / "lib" / f"zuna_tally_{corner.lib}.lib"


def lef_pin_moved(cell, pin, workdir):
    """The committed LEF with every rectangle of one pin shifted by one site in x."""
    dx = rules.load()["template.site_width"]
    out, in_macro, in_pin = [], False, False
    moved = 0
    for line in LEF.read_text().splitlines():
        t = line.split()
        if t[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and t[:2] == ["END", cell]:
            in_macro = False
        elif in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and t and t[0] == "RECT":
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            line = re.sub(r"RECT .*", f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;", line)
            moved += 1
        out.append(line)
    if not moved:
        raise ValueError(f"{LEF}: no RECT of pin {pin} in MACRO {cell}")
    p = Path(workdir) / "zuna_tally_pin_moved.lef"
    p.write_text("\n".join(out) + "\n")
    return {"lef": p, "cell": cell, "pin": pin}


def lefcheck_catches(paths, workdir):
    cell = paths["cell"]
    problems = lefcheck.check(paths["lef"].read_text(), {cell: L.cell(cell)})
    hit = [p for p in problems if f"pin {paths['pin']} " in p]
    return bool(hit), f"lef-vs-layout: {hit[0] if hit else 'no difference found'}"


def lib_delay_halved(cell, workdir, corner="typ"):
    """The committed Liberty with the cell_rise table of the cell's first arc halved."""
    c = config.corners(names=[corner])[0]
    text = _lib(c).read_text()
    m = re.search(r"^  cell \(" + re.escape(cell) + r"\) \{", text, re.M)
    if not m:
        raise ValueError(f"{_lib(c)}: no cell {cell}")
    k = text.index("cell_rise (", m.end())
    a = text.index("values (", k)
    b = text.index(");", a)
    block = re.sub(r"-?\d+\.\d+", lambda x: f"{float(x.group(0)) / 2:.5f}", text[a:b])
    p = Path(workdir) / f"zuna_tally_{c.lib}_halved.lib"
    p.write_text(text[:a] + block + text[b:])
    return {"lib": p, "cell": cell, "corner": corner}


def resim_catches(paths, workdir):
    c = config.corners(names=[paths["corner"]])[0]
    rows = resim.check(paths["lib"], c, 0.10, cells=[paths["cell"]], workdir=Path(workdir) / "resim")
    bad = [r for r in rows if not r[6]]
    if not bad:
        return False, "re-simulation: every arc within 10 % of the damaged table"
    r = bad[0]
    return True, f"re-simulation: {r[0]} {r[1]} table {r[3]:.4f} ns, simulated {r[4]:.4f} ns ({r[5] * 100:+.0f} %)"
