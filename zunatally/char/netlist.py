"""The netlist a cell is characterised on, as an ngspice subcircuit.

Sources (rule key characterisation.netlist):
  schematic  cells/<cell>/<cell>.cdl, the hand-written schematic
  extracted  the cell's layout extracted by the primary extractor (zunatally.pex, cached
             under build/pex/<tool>_<mode>/) in the mode characterisation.pex_mode, read in
             its canonical form (zunatally/pex/canonical.py)
The kit's own cells (validation only) come from the kit's SPICE netlist.

CDL writes transistors as M lines; in the kit's ngspice models sg13_lv_nmos /
sg13_lv_pmos are subcircuits, so M lines become X lines.
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("schematic", "extracted")


class NetlistError(Exception):
    pass


@dataclass
class Netlist:
    cell: str
    ports: list          # subckt port order
    text: str            # ngspice text holding `.subckt cell ...` (and what it needs)
    source: str          # "schematic", "extracted" or "kit"
    path: Path


def path_for(cell, source, gds=None):
    if source == "schematic":
        return ROOT / "cells" / cell / f"{cell}.cdl"
    if source == "extracted":
        from .. import pex
        from ..equiv.run import cell_gds
        from .config import settings
        tool, _ = pex.primary()
        try:
            return pex.extract(gds or cell_gds(cell), cell, tool=tool, mode=settings()["pex_mode"])
        except pex.PexError as e:
            raise NetlistError(f"{cell}: extraction failed: {str(e).splitlines()[0]}")
    raise NetlistError(f"characterisation.netlist: unknown source {source!r} (one of {', '.join(SOURCES)})")


def prepare(cells, source, jobs):
    """{cell: netlist path}; extracted layouts `jobs` at a time (cached; the generator
    runs one cell after the other)."""
    if source != "extracted":
        return {c: path_for(c, source) for c in cells}
    from ..equiv.run import cell_gds
    gds = {c: cell_gds(c) for c in cells}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(zip(cells, pool.map(lambda c: path_for(c, source, gds[c]), cells)))


def _join_continuations(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def subckt(text, cell, origin):
    """Lines of `.subckt cell ... .ends` from a netlist text, M lines turned into X lines."""
    lines = _join_continuations(text)
    start = None
    for k, line in enumerate(lines):
        toks = line.split()
        if toks and toks[0].lower() == ".subckt" and len(toks) > 1 and toks[1] == cell:
            start = k
            break
    if start is None:
        raise NetlistError(f"{origin}: no .subckt {cell}")
    body = []
    for line in lines[start:]:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split("$")[0].rstrip() if s[0] not in ".xX" else s
        if s[0] in "mM":
            s = "X" + s
        body.append(s)
        if s.split()[0].lower() == ".ends":
            break
    else:
        raise NetlistError(f"{origin}: .subckt {cell} has no .ends")
    ports = [t for t in body[0].split()[2:] if "=" not in t]
    return ports, body


def load(cell, source="schematic", path=None):
    """The cell's Netlist from `source`; path: the file prepare() gave for it."""
    p = path or path_for(cell, source)
    if not p.is_file():
        raise NetlistError(f"{p}: netlist of {cell} not found")
    if source == "extracted":
        # kpex numbers internal nets differently per run: characterise the canonical form
        from ..pex.canonical import canonical
        from ..qcrit.netlist import NetlistError as MatchError
        try:
            text = canonical(cell, p)
        except MatchError as e:
            raise NetlistError(str(e))
    else:
        text = p.read_text()
    ports, body = subckt(text, cell, p)
    return Netlist(cell, ports, "\n".join(body) + "\n", source, p)


def kit_cell(cell):
    p = kit.stdcell("spice", "sg13g2_stdcell.spice")
    if not p.is_file():
        raise NetlistError(f"{p}: kit SPICE netlist not found")
    ports, body = subckt(p.read_text(), cell, p)
    return Netlist(cell, ports, "\n".join(body) + "\n", "kit", p)


def instance(nl, name, nets):
    """An X line for the cell, nets: port -> net; an unconnected port gets its own node."""
    conn = [nets.get(pt, f"nc_{name}_{pt}") for pt in nl.ports]
    return f"X{name} {' '.join(conn)} {nl.cell}"


def description(source):
    if source == "extracted":
        from .config import settings
        mode = settings()["pex_mode"]
        what = ("device parasitics and every net and coupling capacitance, no wiring resistance"
                if mode == "CC" else "device parasitics, capacitances and wiring resistances")
        return f"layouts extracted by klayout-pex in {mode} mode ({what})"
    return {"schematic": "hand-written schematic netlists (cells/<cell>/<cell>.cdl), no layout parasitics",
            "kit": "the kit's SPICE netlist"}[source]
