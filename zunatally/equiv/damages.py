"""Damaged copies the equivalence bench must fail (registered in
zunatally/damage.py), and `catches`, the bench as a damage-suite check.

- cut_output: the extracted netlist of a cell with the NMOS (or PMOS) side of
  its output node cut from the node (those drains now drive a dangling net).
- leak_supply: the extracted netlist of a cell with a resistor between its
  rails (a fill that draws current).
- swap_input_labels: the GDS of an asymmetric cell with the labels of two of
  its inputs exchanged, then extracted: the netlist carries swapped inputs.
"""
import itertools
import re
from pathlib import Path

from .. import build, library, pex, rules
from . import stimuli
from .run import cell_gds, check_netlist, corners_of, load_netlist
from .bench import ports_of
from .model import Model


def catches(paths, workdir):
    """The bench on a damaged copy: caught when any corner fails.
    paths: {"top": cell, and "netlist" (extracted) or "gds" (to extract)};
    optional "cell": the library cell whose model is the reference (default top)."""
    workdir = Path(workdir)
    r = rules.load()
    spec = library.get(paths.get("cell", paths["top"]))
    net = paths.get("netlist") or pex.extract(paths["gds"], paths["top"], workdir / "pex")
    res = check_netlist(spec, net, corners_of(r), r, load_netlist(r), workdir / "equiv", paths["top"])
    bad = [x for x in res if not x.ok]
    return bool(bad), "; ".join(f"{x.corner}: {'pass' if x.ok else 'FAIL'} {x.detail}" for x in res)


# ---- node cut in the extracted netlist ----------------------------------------
def _base(node):
    return node.lstrip("\\").split(".")[0]


def cut_output_nmos(cell, workdir):
    return cut_output(cell, workdir, "sg13_lv_nmos")


def cut_output(cell, workdir, device):
    """The `device` side (drains/sources of that model) of the cell's first output cut off."""
    spec = library.get(cell)
    _, outs = ports_of(spec)
    if not outs:
        raise ValueError(f"{cell}: no output to cut")
    out = outs[0]
    src = pex.extract(cell_gds(cell), cell)     # the intact cell: shared cache under build/pex
    lines = Path(src).read_text().replace("\n+", " ").splitlines()
    cut = 0
    for i, line in enumerate(lines):
        toks = line.split()
        if toks and toks[0][:1].upper() == "X" and device in toks:
            for t in (1, 3):            # drain and source terminals
                if _base(toks[t]) == out:
                    toks[t] = f"{out}_cut{t}"
                    cut += 1
            lines[i] = " ".join(toks)
    if not cut:
        raise ValueError(f"{src}: no {device} terminal on {out}")
    dst = Path(workdir) / f"{cell}_cut_{out}.spice"
    dst.write_text("\n".join(lines) + "\n")
    return {"netlist": dst, "top": cell, "where": f"{cut} {device} terminals of {out}"}


def leak_supply(cell, workdir, ohms):
    src = pex.extract(cell_gds(cell), cell)     # the intact cell: shared cache under build/pex
    text = Path(src).read_text()
    m = re.search(r"(?im)^\.ends\b", text)
    dst = Path(workdir) / f"{cell}_leak.spice"
    dst.write_text(text[:m.start()] + f"Rdamage_leak VDD VSS {ohms}\n" + text[m.start():])
    return {"netlist": dst, "top": cell, "where": f"{ohms} ohm VDD-VSS"}


# ---- inputs swapped in the layout -----------------------------------------------
def asymmetric_pair(workdir):
    """First library cell (library order) with two data inputs whose exchange
    changes the model's outputs over the cell's own stimulus."""
    for name in library.names():
        spec = library.get(name)
        ins, outs = ports_of(spec)
        data = [p for p in ins if p != spec.clock]
        if len(data) < 2 or spec.kind in stimuli.DC_KINDS:
            continue
        m = Model(spec, ins, outs, Path(workdir) / "model" / name)
        steps, _ = stimuli.for_cell(spec, m)
        ref = m.run(steps)
        for a, b in itertools.combinations(data, 2):
            ia, ib = ins.index(a), ins.index(b)
            sw = [tuple(s[ib] if k == ia else s[ia] if k == ib else x for k, x in enumerate(s)) for s in steps]
            if m.run(sw) != ref:
                return name, a, b
    raise ValueError("no library cell has two inputs whose exchange changes its function")


def swap_input_labels(workdir, cell=None, a=None, b=None):
    if cell is None:
        cell, a, b = asymmetric_pair(workdir)
    _, ly, kc = build.build_cell(cell)
    n = 0
    for li in ly.layer_indexes():
        for s in kc.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                t = s.text
                t.string = b if s.text_string == a else a
                s.text = t
                n += 1
    if n < 2:
        raise ValueError(f"{cell}: labels {a}/{b} not found")
    g = Path(workdir) / f"{cell}_swap_{a}_{b}.gds"
    ly.write(str(g), build.save_opts())
    return {"gds": g, "top": cell, "where": f"labels {a} and {b} exchanged"}
