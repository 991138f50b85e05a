"""Verilog of the library: the hand-written models cells/<cell>/<cell>.v,
concatenated in library order. A cell without a model is an error (a model is
written by hand, never invented here)."""
from pathlib import Path

from .. import library

ROOT = Path(__file__).resolve().parents[2]


class MissingModel(Exception):
    pass


def write(cells=None):
    cells = cells or library.names()
    missing = [c for c in cells if not (ROOT / "cells" / c / f"{c}.v").is_file()]
    if missing:
        raise MissingModel("no hand-written Verilog model for " + ", ".join(
            f"cells/{c}/{c}.v" for c in missing))
    parts = ["// zuna_tally: functional models of every cell, concatenated from cells/<cell>/<cell>.v",
             "// by zunatally.views.verilog (make views). Edit the cell's own file, not this one.", ""]
    for c in cells:
        text = (ROOT / "cells" / c / f"{c}.v").read_text().rstrip("\n")
        parts += [text, ""]
    return "\n".join(parts)
