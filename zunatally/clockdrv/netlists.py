"""The cell netlists the benches instantiate: extracted (zunatally.pex, the primary
extractor, cached under build/pex/) or the hand-written schematics (cells/*.cdl,
M lines as X lines for the kit's subcircuit models). Ports are used by name."""
import os
import threading
from pathlib import Path

from .. import build, pex, runs
from ..char import netlist as schem

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("extracted", "schematic")


class NetlistError(Exception):
    pass


_LOCK = threading.Lock()


def _gds(cell):
    """Fresh GDS of the cell in the bench's run folder, clockdrv/gds (written under a
    unique name and renamed, so parallel runs never read a half-written file)."""
    out = runs.folder("clockdrv", "gds")
    out.mkdir(parents=True, exist_ok=True)
    _, ly, _ = build.build_cell(cell)
    g = out / f"{cell}.gds"
    tmp = out / f"{cell}.{os.getpid()}.{threading.get_ident()}.tmp"
    ly.write(str(tmp), build.save_opts())
    if g.exists() and g.read_bytes() == tmp.read_bytes():
        tmp.unlink()
    else:
        os.replace(tmp, g)
    return g


def load(cells, source, run_dir, mode=None):
    """-> (ports: cell -> port order, include lines). Schematics are collected in
    <run_dir>/cells.sp; extracted netlists (the primary extractor in `mode`, CC or
    RC) are included where they lie."""
    if source not in SOURCES:
        raise NetlistError(f"rules/sg13g2_rh.yaml: clockdrv.netlist '{source}' is not one of {', '.join(SOURCES)}")
    ports, incs, texts = {}, [], []
    for c in sorted(set(cells)):
        if source == "extracted":
            with _LOCK:              # one extraction of a cell at a time in this process
                p = pex.extract(_gds(c), c, mode=mode)
            ports[c] = pex.subckt_ports(p, c)
            incs.append(f".include {Path(p).resolve()}")
        else:
            nl = schem.load(c, "schematic")
            ports[c] = nl.ports
            texts.append(nl.text)
    if texts:
        f = Path(run_dir) / "cells.sp"
        f.write_text("\n".join(texts))
        incs.append(f".include {f.name}")
    for c, pt in ports.items():
        if "VDD" not in pt or "VSS" not in pt:
            raise NetlistError(f"{c}: netlist ports {pt} lack VDD/VSS")
    return ports, incs


def description(source, mode=None):
    return {"extracted": f"extracted netlists (zunatally.pex primary extractor, mode {mode}, layout parasitics)",
            "schematic": "hand-written schematics (cells/<cell>/<cell>.cdl), no layout parasitics"}[source]
