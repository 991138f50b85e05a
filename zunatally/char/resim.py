"""Re-simulate one timing arc per cell and compare with a Liberty file: the
delay of both output edges at a point between the table's grid points
(index [3]..[4] on both axes, geometric mean), against the table's bilinear
interpolation there. A table that does not describe the cell (a delay halved,
a stale file) is off by more than the bound.

The deck (decks/resim.sp) is its own, simpler than the characterisation's:
one instance, one transient, WHEN measurements.

usage: python -m zunatally.char.resim LIB [--corner typ] [--tol 0.10]
"""
import argparse
import math
import sys
from pathlib import Path

from .. import library, runs
from . import clocked, config, kitlib, ngspice, plan as _plan, waveform
from .netlist import instance, load as load_netlist

ROOT = Path(__file__).resolve().parents[2]


def interp(i1, i2, rows, x, y):
    def seg(axis, v):
        for k in range(len(axis) - 1):
            if axis[k] <= v <= axis[k + 1]:
                return k, (v - axis[k]) / (axis[k + 1] - axis[k])
        raise ValueError(f"{v} outside {axis}")
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    v00, v01, v10, v11 = rows[a][b], rows[a][b + 1], rows[a + 1][b], rows[a + 1][b + 1]
    return (1 - fa) * ((1 - fb) * v00 + fb * v01) + fa * ((1 - fb) * v10 + fb * v11)


def lib_arcs(lib_text):
    """-> {cell: [{"related", "sense", "when", "output", tables...}]} of a Liberty text."""
    top = kitlib.parse(lib_text)
    lib = top.one("library")
    out = {}
    for c in lib.find("cell"):
        arcs = []
        for pin in c.find("pin"):
            for t in pin.find("timing"):
                a = {"output": pin.args[0], "related": t.attrs["related_pin"].strip('"'),
                     "sense": t.attrs.get("timing_sense"), "when": t.attrs.get("when", "").strip('"')}
                for g in t.groups:
                    a[g.kind] = kitlib.table(g)
                arcs.append(a)
        out[c.args[0]] = arcs
    return out


def simulate(cell, arc, corner, slew, load, workdir, shapes, th, source):
    nl = load_netlist(cell, source)
    vdd = corner.vdd
    sl = slew * 1e-9
    win = 2e-9 + 3 * sl + 60e-9 * load          # generous: one point only
    t0 = 0.1e-9
    up = waveform.edge(shapes["rise"], sl, t0, vdd, True, th["derate"])
    t1 = t0 + waveform.duration(shapes["rise"], sl, th["derate"]) + win
    down = waveform.edge(shapes["fall"], sl, t1, vdd, False, th["derate"])
    tstop = t1 + waveform.duration(shapes["fall"], sl, th["derate"]) + win
    nets = {"VDD": "vdd", "VSS": "0", arc.related: "in", arc.output: "out"}
    for p, v in arc.side:
        nets[p] = "hi" if v else "0"
    pos = arc.sense == "positive_unate"
    deck = ngspice.render(
        "resim.sp", cell=cell, corner=corner.name, model=corner.model, temp=corner.temp,
        options=waveform.OPTIONS, netlist=nl.text, vdd=vdd,
        pwl=waveform.pwl_text([(0.0, 0.0)] + up + down),
        instance=instance(nl, "r", nets), load=f"{load * 1e-12:.6e}", tstep="1p", tmax="5p",
        tstop=f"{tstop:.6e}", vin_r=f"{th['in_rise'] * vdd:.5f}", vin_f=f"{th['in_fall'] * vdd:.5f}",
        vout1=f"{(th['out_rise'] if pos else th['out_fall']) * vdd:.5f}",
        vout2=f"{(th['out_fall'] if pos else th['out_rise']) * vdd:.5f}",
        edge1="RISE" if pos else "FALL", edge2="FALL" if pos else "RISE", td1=f"{t0:.6e}", td2=f"{t1:.6e}")
    r = ngspice.run(deck, workdir, "resim.sp")
    _, _, v = ngspice.record(r[0])
    d1, d2 = v.get("d1"), v.get("d2")
    if d1 is None or d2 is None:
        raise ngspice.SimError(f"{workdir}: {cell}: re-simulation measured nothing")
    # (cell_rise, cell_fall) in ns
    return (d1 * 1e9, d2 * 1e9) if pos else (d2 * 1e9, d1 * 1e9)


def simulate_clocked(cell, m, corner, slew, load, workdir, shapes, th, source, s):
    """Clock -> output delays (cell_rise, cell_fall) in ns of a latch or
    flip-flop at one point, with the characteriser's clock sequence."""
    res = clocked.measure(load_netlist(cell, source), m, corner, th, shapes, [slew], [load], workdir,
                          s["settle_limit"], s["max_step"] * 1e-12, s["seq_settle"] * 1e-9)
    return res["d1"][0][0], res["d2"][0][0]


def check(lib_path, corner, tol, cells=None, workdir=None, source=None):
    """-> rows (cell, arc, quantity, table ns, simulated ns, diff, ok). workdir: default the
    run folder resim/ (build/resim unless ZT_RUN_ROOT, zunatally.runs)."""
    workdir = Path(workdir or runs.folder("resim"))
    s = config.settings()
    source = source or s["netlist"]
    th = config.thresholds()
    drv = library.get(s["driver_cell"])
    din = next(p for p, d in drv.ports.items() if d == "input")
    dout = next(p for p, d in drv.ports.items() if d == "output")
    shapes = waveform.shapes(load_netlist(drv.name, source), din, dout, corner, th, s,
                             Path(workdir) / corner.name / "_driver")
    arcs_by_cell = lib_arcs(Path(lib_path).read_text())
    rows = []
    for cell in cells or list(arcs_by_cell):
        lib_arcs_ = arcs_by_cell.get(cell, [])
        if not lib_arcs_:
            continue
        # the first delay arc (latches and flip-flops list their constraints first)
        la = next((a for a in lib_arcs_ if "cell_rise" in a and "cell_fall" in a), None)
        if la is None:
            continue
        p = _plan.plan(library.get(cell))
        if p.seq is not None and la["related"] == p.seq.clock:
            i1, i2, _ = la["cell_rise"]
            x, y = math.sqrt(i1[3] * i1[4]), math.sqrt(i2[3] * i2[4])
            sim = simulate_clocked(cell, p.seq, corner, x, y, Path(workdir) / corner.name / cell, shapes, th,
                                   source, s)
            for q, v in zip(("cell_rise", "cell_fall"), sim):
                tab = interp(*la[q], x, y)
                d = v / tab - 1 if tab else 1.0
                rows.append((cell, f"{p.seq.clock}->{p.seq.output} {q} @ {x:.4f} ns, {y:.4f} pF", q, tab, v, d,
                             abs(d) <= tol))
            continue
        arc = next((a for a in p.arcs if a.related == la["related"] and a.output == la["output"]
                    and a.sense == la["sense"] and a.when == la["when"]), None)
        if arc is None:
            rows.append((cell, f"{la['related']}->{la['output']}", "arc", 0.0, 0.0, 1.0, False))
            continue
        i1, i2, _ = la["cell_rise"]
        x = math.sqrt(i1[3] * i1[4])
        y = math.sqrt(i2[3] * i2[4])
        sim = simulate(cell, arc, corner, x, y, Path(workdir) / corner.name / cell, shapes, th, source)
        for q, v in zip(("cell_rise", "cell_fall"), sim):
            tab = interp(*la[q], x, y)
            d = v / tab - 1 if tab else 1.0
            rows.append((cell, f"{arc.related}->{arc.output} {q} @ {x:.4f} ns, {y:.4f} pF", q, tab, v, d,
                         abs(d) <= tol))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--tol", type=float, default=0.10)
    a = ap.parse_args(argv)
    corner = config.corners(names=[a.corner])[0]
    rows = check(a.lib, corner, a.tol)
    for r in rows:
        print(f"{r[0]:<14} {r[1]:<44} table {r[3]:.4f} sim {r[4]:.4f} {r[5] * 100:+6.1f} % "
              f"{'ok' if r[6] else 'OFF'}")
    bad = [r for r in rows if not r[6]]
    print(f"re-simulation: {len(rows) - len(bad)}/{len(rows)} within {a.tol * 100:.0f} %")
    return 1 if bad or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
