"""Node spacing measured on the layout (build/gds/<cell>.gds), klayout.db.

For a struck net and drain type: its drains are the S/D Activ of that net,
NMOS (Activ outside pSD and NWell) or PMOS (Activ in pSD and NWell). Nets are
mapped to the hand-written schematic by a klayout.db MOS4 extraction and
netlist comparison, as in zunatally.checks.rhdeck.drains_by_net but through
Metal1..Metal5 (the DICE latch and the toggle bit route nodes on Metal2..Metal4,
which the deck's version does not connect, so its comparison fails on them).
  ring     the largest distance, edge to edge, from one of these drains to
           its own guard ring (NMOS drain -> ptap ring, PMOS drain -> ntap ring)
  partner  the smallest distance, edge to edge, from these drains to the drains
           of the same type of the node that would jointly upset it: its
           CellSpec.sensitive_pairs partner (none declared: a single node upsets
           the cell and there is no partner)
"""
import math

from pathlib import Path

import klayout.db as kdb

# kit GDS layer numbers (IHP SG13G2)
GDS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0),
       "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
       "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
METAL_STACK = ("cont", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5")


class NetMapError(Exception):
    pass


def drains_by_net(ly, top, cdl):
    """Schematic net name (upper case) -> Region of S/D Activ of that net."""
    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(ly, top, []))
    L = {k: lvs.make_polygon_layer(ly.layer(*v), k) for k, v in GDS.items()}
    texts = {k: lvs.make_text_layer(ly.layer(*v), k + "t") for k, v in TEXT.items()}
    activ, poly, psd, nw = L["activ"], L["poly"], L["psd"], L["nwell"]
    nact, pact = activ - psd - nw, activ & psd & nw
    nsd, psdd = nact - poly, pact - poly
    ngate, pgate = nact & poly, pact & poly
    ptap, ntap = (activ & psd) - nw, (activ & nw) - psd
    sub = kdb.Region(top.bbox().enlarged(1000, 1000)) - nw
    for reg, n in ((nsd, "n_sd"), (psdd, "p_sd"), (ngate, "ngate"), (pgate, "pgate"),
                   (ptap, "ptap"), (ntap, "ntap"), (sub, "sub")):
        lvs.register(reg, n)
    lvs.extract_devices(kdb.DeviceExtractorMOS4Transistor("sg13_lv_nmos"), {"SD": nsd, "G": ngate, "P": poly, "W": sub})
    lvs.extract_devices(kdb.DeviceExtractorMOS4Transistor("sg13_lv_pmos"), {"SD": psdd, "G": pgate, "P": poly, "W": nw})
    for a in (nsd, psdd, poly, ptap, ntap):
        lvs.connect(a, L["cont"])
    for a, b in zip(METAL_STACK, METAL_STACK[1:]):
        lvs.connect(L[a], L[b])
    for k, t in texts.items():
        lvs.connect(L[k], t)
    lvs.connect(ptap, sub)
    lvs.connect(ntap, nw)
    for reg in (nsd, psdd, poly, ptap, ntap, sub, nw) + tuple(L[k] for k in METAL_STACK):
        lvs.connect(reg)
    lvs.extract_netlist()
    nl = lvs.netlist()
    nl.combine_devices()
    nl.make_top_level_pins()
    nl.purge()
    sch = kdb.Netlist()
    try:
        sch.read(str(cdl), kdb.NetlistSpiceReader())
    except RuntimeError as e:
        raise NetMapError(f"{cdl}: {str(e).splitlines()[0]}")
    sch.combine_devices()
    sch.purge()
    lvs.reference = sch
    if not lvs.compare(kdb.NetlistComparer()):
        raise NetMapError(f"{top.name}: layout nets do not match {Path(cdl).name}")
    out = {}
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        for np in xref.each_net_pair(cp):
            a, b = np.first(), np.second()
            if a is not None and b is not None:
                out[b.name.upper()] = (lvs.shapes_of_net(a, nsd, True) + lvs.shapes_of_net(a, psdd, True)).merged()
    return out


def _seg_dist(a, b, c, d):
    def pd(p, q, r):
        qx, qy, rx, ry = q.x, q.y, r.x, r.y
        dx, dy = rx - qx, ry - qy
        L = dx * dx + dy * dy
        t = 0 if L == 0 else max(0, min(1, ((p.x - qx) * dx + (p.y - qy) * dy) / L))
        return math.hypot(p.x - qx - t * dx, p.y - qy - t * dy)
    e1, e2 = kdb.Edge(a, b), kdb.Edge(c, d)
    if e1.intersects(e2):
        return 0.0
    return min(pd(a, c, d), pd(b, c, d), pd(c, a, b), pd(d, a, b))


def distance(ra, rb):
    """Edge-to-edge distance of two regions (dbu); 0 when they touch or overlap."""
    if ra.is_empty() or rb.is_empty():
        return None
    if not (ra & rb).is_empty() or not ra.interacting(rb).is_empty():
        return 0.0
    ea, eb = list(ra.edges().each()), list(rb.edges().each())
    return min(_seg_dist(x.p1, x.p2, y.p1, y.p2) for x in ea for y in eb)


def _far(drains, ring):
    """Largest distance from one drain polygon to the ring."""
    out = 0.0
    for p in drains.each_merged():
        d = distance(kdb.Region(p), ring)
        out = max(out, d or 0.0)
    return out


class Layout:
    def __init__(self, gds, cell, cdl):
        self.ly = kdb.Layout()
        self.ly.read(str(gds))
        top = self.ly.cell(cell)
        if top is None:
            raise ValueError(f"{gds}: no cell {cell}")
        self.dbu = self.ly.dbu
        g = {k: kdb.Region(top.begin_shapes_rec(self.ly.layer(*GDS[k]))).merged()
             for k in ("activ", "psd", "nwell", "poly")}
        self.nact = (g["activ"] - g["psd"] - g["nwell"]).merged()
        self.pact = (g["activ"] & g["psd"] & g["nwell"]).merged()
        self.ring = {"n": ((g["activ"] & g["psd"]) - g["nwell"]).merged(),
                     "p": ((g["activ"] & g["nwell"]) - g["psd"]).merged()}
        self.by_net = drains_by_net(self.ly, top, cdl)

    def drains(self, net, kind):
        reg = self.by_net.get(net.upper(), kdb.Region())
        return (reg & (self.nact if kind == "n" else self.pact)).merged()

    def to_ring(self, net, kind):
        d = self.drains(net, kind)
        return None if d.is_empty() else round(_far(d, self.ring[kind]) * self.dbu, 3)

    def between(self, a, b, kind):
        d = distance(self.drains(a, kind), self.drains(b, kind))
        return None if d is None else round(d * self.dbu, 3)


def partner_of(net, pairs):
    for a, b in pairs:
        if net == a:
            return b
        if net == b:
            return a
    return None
