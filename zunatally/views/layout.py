"""The layout facts the views need, from the cell's GDS as the generator
builds it: prBoundary (area, LEF SIZE) and the metal of every labelled net
(LEF pins), found with klayout's LayoutToNetlist connectivity."""
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as kdb

from .. import build

PRB = (189, 0)
# metal stack, bottom up: (name, drawing, pin purpose, label purpose) and the via below
METALS = [("Metal1", (8, 0), (8, 2), (8, 25)), ("Metal2", (10, 0), (10, 2), (10, 25)),
          ("Metal3", (30, 0), (30, 2), (30, 25)), ("Metal4", (50, 0), (50, 2), (50, 25)),
          ("Metal5", (67, 0), (67, 2), (67, 25))]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]     # Via1..Via4, between METALS[k] and METALS[k + 1]


@dataclass
class CellLayout:
    name: str
    dbu: float
    boundary: kdb.DBox
    nets: dict        # net name -> {metal name: kdb.Region}
    metal: dict       # metal name -> kdb.Region of all shapes (merged)
    cuts: dict        # via name (Via1..) -> kdb.Region of the cell's own cuts
    layout: object
    cell: object


def from_layout(ly, kc):
    dbu = ly.dbu
    prb = kc.dbbox_per_layer(ly.layer(*PRB))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, kc, []))
    conductors, labels = [], []
    for k, (name, drw, pin, lbl) in enumerate(METALS):
        r = l2n.make_polygon_layer(ly.layer(*drw), name)
        r_pin = l2n.make_polygon_layer(ly.layer(*pin), name + "_pin")
        t = l2n.make_text_layer(ly.layer(*lbl), name + "_lbl")
        l2n.connect(r)
        l2n.connect(r_pin)
        l2n.connect(r, r_pin)
        l2n.connect(r, t)
        l2n.connect(r_pin, t)
        conductors.append((name, r, r_pin))
    for k, v in enumerate(VIAS):
        via = l2n.make_polygon_layer(ly.layer(*v), f"Via{k + 1}")
        l2n.connect(via)
        for _, r, rp in conductors[k:k + 2]:
            l2n.connect(via, r)
            l2n.connect(via, rp)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(kc.name)
    nets = {}
    for net in circ.each_net():
        if not net.name:
            continue
        per = {}
        for name, r, rp in conductors:
            reg = (l2n.shapes_of_net(net, r, True) + l2n.shapes_of_net(net, rp, True)).merged()
            if not reg.is_empty():
                per[name] = reg
        nets[net.name] = per
    metal = {}
    for name, drw, pin, _ in METALS:
        reg = (kdb.Region(kc.begin_shapes_rec(ly.layer(*drw))) + kdb.Region(kc.begin_shapes_rec(ly.layer(*pin)))).merged()
        if not reg.is_empty():
            metal[name] = reg
    cuts = {}
    for k, v in enumerate(VIAS):
        reg = kdb.Region(kc.begin_shapes_rec(ly.layer(*v))).merged()
        if not reg.is_empty():
            cuts[f"Via{k + 1}"] = reg
    return CellLayout(kc.name, dbu, prb, nets, metal, cuts, ly, kc)


@lru_cache(None)
def cell(name):
    _, ly, kc = build.build_cell(name)
    return from_layout(ly, kc)


def read_gds(path, name):
    ly = kdb.Layout()
    ly.read(str(path))
    kc = ly.cell(name)
    if kc is None:
        raise ValueError(f"{path}: no cell {name}")
    return from_layout(ly, kc)


def rects(region):
    """A merged Manhattan region as sorted non-overlapping rectangles (dbu boxes)."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            if t.num_points() != 4 or kdb.Polygon(b) != kdb.Polygon(t):
                raise ValueError(f"non-Manhattan shape {poly}")
            out.append(b)
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))
