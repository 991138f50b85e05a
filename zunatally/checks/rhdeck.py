"""Own radiation-hardening rule deck (klayout.db), every value from the rule
table (zunatally.rules.load()).

Windows: every prBoundary (189/0) in the layout is one cell window (one for a
single cell, one per instance in the abutment array). Each window is cut out
of the flattened layout, so neighbours' shapes count, and mapped to cell
coordinates (VSS rail at y=0; a row flipped in the array is recognised by
where its VSS label sits). Rules checked per window:

  RH.GR.gap     the ptap / ntap ring footprint of the template (rail strip,
                mid strip, both side strips) is fully covered by tap Activ
                (ptap = Activ & pSD outside NWell, ntap = Activ in NWell without pSD)
  RH.GR.closed  the tap ring is one piece and every NMOS (PMOS) Activ lies in a
                hole of the ptap (ntap) ring; fill cells (solid taps) have no holes
  RH.GR.cont    ring contacts: one in every site along the rail strip, at least
                one in each side strip
  RH.GR.rail    ring contacts land on Metal1 labelled VSS (ptap) / VDD (ntap),
                and on no Metal1 with another label
  RH.EDGE.NW    NWell inside the window is exactly y in [nwell_edge_y, row_height]
  RH.EDGE.pSD   pSD covers the fixed ring bands, its horizontal edges lie only at
                the fixed y values, none between the mid band and the PMOS band
  RH.EDGE.nSD   no nSD drawn (N+ is Activ without pSD in this template)
  RH.DR         every drain Activ is within radiation.drain_to_ring_max of its own
                ring (edge to edge: NMOS S/D to ptap, PMOS S/D to ntap)
Across a row (array): RH.GR.row, each tap ring is one piece across the row.
Per cell with declared CellSpec.sensitive_pairs:
  RH.SD         drains (S/D Activ) of the two nets of a pair are at least
                radiation.sensitive_pair_min_space apart (edge to edge). Nets are
                mapped to the hand-written schematic by a klayout.db netlist
                comparison (MOS4 extraction on the layout); no match -> violation.

Writes rhdeck/<top>/rhdeck.lyrdb in the run folder (zunatally.runs: build/ unless
ZT_RUN_ROOT) and prints a one-line summary.

usage: python -m zunatally.checks.rhdeck <gds> <topcell> [--out DIR] [--pairs a:b,c:d] [--cdl FILE]
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from .. import rules as _rules, runs

ROOT = Path(__file__).resolve().parent.parent.parent
# kit GDS layer map (IHP SG13G2), not rule values
GDS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "nsd": (7, 0), "nwell": (31, 0),
       "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "prb": (189, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25)}
# the metal stack above Metal1 for net extraction (RH.SD): (via, metal, metal text)
STACK = [((19, 0), (10, 0), (10, 25)), ((29, 0), (30, 0), (30, 25)), ((49, 0), (50, 0), (50, 25)),
         ((66, 0), (67, 0), (67, 25))]


@dataclass
class Violation:
    rule: str
    cell: str
    box: object      # kdb.DBox in top-cell coordinates
    msg: str

    def __str__(self):
        return f"{self.rule} {self.cell} {self.box}: {self.msg}"


class Deck:
    def __init__(self, ly, top, r):
        self.ly, self.top, self.r = ly, top, r
        self.dbu = ly.dbu
        self.li = {k: ly.layer(*v) for k, v in GDS.items()}
        self.ti = {k: ly.layer(*v) for k, v in TEXT.items()}
        self.out = []

    def i(self, v):
        return round(v / self.dbu)

    def add(self, rule, cell, box_or_region, msg, back=None):
        """box_or_region in window coordinates if back (window->top trans) given."""
        if isinstance(box_or_region, kdb.Region):
            boxes = [p.bbox() for p in box_or_region.each_merged()] or [kdb.Box()]
        else:
            boxes = [box_or_region]
        for b in boxes[:20]:
            if back is not None:
                b = b.transformed(back)
            self.out.append(Violation(rule, cell, b.to_dtype(self.dbu), msg))

    # ---- geometry helpers -----------------------------------------------------
    def window_region(self, key, box, trans):
        it = self.top.begin_shapes_rec_touching(self.li[key], box)
        reg = kdb.Region(it) & kdb.Region(box)
        return reg.transformed(trans).merged()

    def window_full(self, key, box, margin, trans):
        """Shapes touching the window (not clipped), for label association."""
        it = self.top.begin_shapes_rec_touching(self.li[key], box.enlarged(margin, margin))
        return kdb.Region(it).transformed(trans).merged()

    def texts(self, box, trans, margin=0):
        out = []
        for key in ("m1",):
            it = self.top.begin_shapes_rec_touching(self.ti[key], box.enlarged(margin, margin))
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    t = s.text.transformed(it.trans())
                    p = t.trans.disp.to_p()
                    out.append((t.string, trans * p if trans else p))
                it.next()
        return out

    def windows(self):
        boxes = []
        it = self.top.begin_shapes_rec(self.li["prb"])
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            boxes.append((b, it.cell().name))
            it.next()
        # a prBoundary that contains another one is a container, not a cell window
        return [(b, n) for b, n in boxes
                if not any(o != b and b.contains(o.p1) and b.contains(o.p2) for o, _ in boxes)]

    # ---- the per-window rules -------------------------------------------------------
    def check_window(self, box, cell):
        r, i = self.r, self.i
        H = i(r["template.row_height"])
        hr = i(r["template.rail_width"]) // 2
        labels = self.texts(box, None)
        vss_y = [p.y for s, p in labels if s == "VSS" and box.left <= p.x <= box.right]
        if any(abs(y - box.bottom) <= hr for y in vss_y):
            to_cell = kdb.Trans(0, False, -box.left, -box.bottom)
        elif any(abs(y - box.top) <= hr for y in vss_y):
            to_cell = kdb.Trans(0, True, -box.left, box.top)     # row flipped (FS / S)
        else:
            self.add("RH.GR.rail", cell, box, "no VSS label on a rail of this cell")
            return
        back = to_cell.inverted()
        if box.height() != H:
            self.add("RH.EDGE.NW", cell, box, f"prBoundary height {box.height() * self.dbu:.3f} != row_height")
            return
        W = box.width()
        g = {k: self.window_region(k, box, to_cell) for k in ("activ", "poly", "psd", "nsd", "nwell", "cont")}
        m1 = self.window_full("m1", box, hr + 1, to_cell)
        labels = self.texts(box, to_cell, hr + 1)
        activ, psd, nw, poly = g["activ"], g["psd"], g["nwell"], g["poly"]
        ptap = ((activ & psd) - nw).merged()
        ntap = ((activ & nw) - psd).merged()
        nact = (activ - psd - nw).merged()
        pact = (activ & psd & nw).merged()
        self._ring(cell, back, W, H, "ptap", ptap, nact, g["cont"], m1, labels, "VSS")
        self._ring(cell, back, W, H, "ntap", ntap, pact, g["cont"], m1, labels, "VDD")
        self._edges(cell, back, W, H, psd, nw, g["nsd"])
        d = i(r["radiation.drain_to_ring_max"])
        for name, sd, ring in (("NMOS", nact - poly, ptap), ("PMOS", pact - poly, ntap)):
            far = sd.merged().not_interacting(ring.sized(d))
            if not far.is_empty():
                self.add("RH.DR", cell, far, f"{name} drain farther than drain_to_ring_max "
                         f"{r['radiation.drain_to_ring_max']} um from its ring", back)

    def footprint(self, kind, W, H):
        r, i = self.r, self.i
        hs = i(r["guard_ring.rail_strip_width"]) // 2
        sw = i(r["guard_ring.side_strip_width"]) // 2
        if kind == "ptap":
            m0, m1 = (i(v) for v in r["guard_ring.ptap_mid"])
            boxes = [(0, 0, W, hs), (0, m0, W, m1), (0, 0, sw, m1), (W - sw, 0, W, m1)]
        else:
            m0, m1 = (i(v) for v in r["guard_ring.ntap_mid"])
            boxes = [(0, H - hs, W, H), (0, m0, W, m1), (0, m0, sw, H), (W - sw, m0, W, H)]
        return kdb.Region([kdb.Box(*b) for b in boxes]).merged(), hs, sw, (m0, m1)

    def _ring(self, cell, back, W, H, kind, tap, devs, cont, m1, labels, rail):
        r, i = self.r, self.i
        fp, hs, sw, (m0, m1y) = self.footprint(kind, W, H)
        gap = fp - tap
        if not gap.is_empty():
            self.add("RH.GR.gap", cell, gap, f"gap in the {kind} ring Activ", back)
        pieces = list(tap.each_merged())
        if len(pieces) != 1:
            self.add("RH.GR.closed", cell, tap if pieces else kdb.Box(0, 0, W, H),
                     f"{kind} ring is {len(pieces)} pieces, not one", back)
        holes = kdb.Region()
        for p in pieces:
            for h in range(p.holes()):
                holes.insert(kdb.Polygon(list(p.each_point_hole(h))))
        outside = devs.not_inside(holes)
        if not outside.is_empty():
            self.add("RH.GR.closed", cell, outside,
                     f"{'NMOS' if kind == 'ptap' else 'PMOS'} Activ not enclosed by a closed {kind} ring", back)
        # contacts: one per site along the rail strip, one or more in each side strip
        rc = cont & tap
        site = i(r["template.site_width"])
        ys = (0, hs) if kind == "ptap" else (H - hs, H)
        for k in range(max(1, -(-W // site))):
            sb = kdb.Box(k * site, ys[0], min(W, (k + 1) * site), ys[1])
            if (rc & kdb.Region(sb)).is_empty():
                self.add("RH.GR.cont", cell, sb, f"no {kind} ring contact in site {k} of the rail strip", back)
        side_y = (hs, m0) if kind == "ptap" else (m1y, H - hs)
        for x0, x1 in ((0, sw), (W - sw, W)):
            sb = kdb.Box(x0, side_y[0], x1, side_y[1])
            if (rc & kdb.Region(sb)).is_empty():
                self.add("RH.GR.cont", cell, sb, f"no contact in the {kind} side strip", back)
        # tied to the rail: every Metal1 on a ring contact carries the rail label only
        tied = False
        for poly in m1.interacting(rc).each():
            names = {s for s, p in labels if poly.inside(p)}
            if names == {rail}:
                tied = True
            else:
                self.add("RH.GR.rail", cell, poly.bbox(),
                         f"{kind} ring contact on Metal1 labelled {sorted(names) or 'nothing'}, not {rail}", back)
        if not tied and not rc.is_empty():
            self.add("RH.GR.rail", cell, tap, f"{kind} ring not tied to {rail} Metal1", back)

    def _edges(self, cell, back, W, H, psd, nw, nsd):
        r, i = self.r, self.i
        yw = i(r["template.nwell_edge_y"])
        bad = nw ^ kdb.Region(kdb.Box(0, yw, W, H))
        if not bad.is_empty():
            self.add("RH.EDGE.NW", cell, bad, f"NWell not exactly y >= nwell_edge_y {r['template.nwell_edge_y']}", back)
        prbt = i(r["template.psd_ring_bottom_top"])
        pm = [i(v) for v in r["template.psd_ring_mid"]]
        pp = [i(v) for v in r["template.psd_pmos"]]
        for y0, y1, what in ((0, prbt, "psd_ring_bottom_top"), (pm[0], pm[1], "psd_ring_mid")):
            miss = kdb.Region(kdb.Box(0, y0, W, y1)) - psd
            if not miss.is_empty():
                self.add("RH.EDGE.pSD", cell, miss, f"pSD band {what} not covered", back)
        for y0, y1 in ((pm[1], pp[0]), (pp[1], H)):
            extra = psd & kdb.Region(kdb.Box(0, y0, W, y1))
            if not extra.is_empty():
                self.add("RH.EDGE.pSD", cell, extra, "pSD outside its fixed bands", back)
        allowed = {0, H, prbt, pm[0], pm[1], pp[0], pp[1]}
        for e in psd.edges().each():
            if e.dy() == 0 and e.p1.y not in allowed:
                self.add("RH.EDGE.pSD", cell, e.bbox(),
                         f"pSD edge at y={e.p1.y * self.dbu:.3f}, not at a fixed position", back)
        if not nsd.is_empty():
            self.add("RH.EDGE.nSD", cell, nsd, "nSD drawn (the template has none: N+ is Activ without pSD)", back)

    # ---- across a row -----------------------------------------------------------------
    def check_rows(self, wins):
        rows = {}
        for b, n in wins:
            rows.setdefault((b.bottom, b.top), []).append(b)
        full = {k: kdb.Region(self.top.begin_shapes_rec(self.li[k])).merged() for k in ("activ", "psd", "nwell")}
        ptap = (full["activ"] & full["psd"]) - full["nwell"]
        ntap = (full["activ"] & full["nwell"]) - full["psd"]
        hs = self.i(self.r["guard_ring.rail_strip_width"]) // 2
        for (y0, y1), bs in rows.items():
            if len(bs) < 2:
                continue
            band = kdb.Box(min(b.left for b in bs), y0 + hs, max(b.right for b in bs), y1 - hs)
            for kind, tap in (("ptap", ptap), ("ntap", ntap)):
                # rail strips excluded: they are shared with the next row; the row's own ring
                # (mid strip + side strips + the inner half of its rails) must be one piece
                pieces = (tap & kdb.Region(band)).merged()
                n = pieces.count()
                if n != 1 or pieces.bbox().left > band.left or pieces.bbox().right < band.right:
                    self.add("RH.GR.row", self.top.name, band, f"{kind} ring is {n} pieces across the row")

    # ---- sensitive drains -------------------------------------------------------------
    def check_pairs(self, pairs, cdl):
        if not pairs:
            return
        name = self.top.name
        whole = self.top.bbox()
        try:
            drains = drains_by_net(self.ly, self.top, cdl)
        except NetMapError as e:
            self.add("RH.SD", name, whole, f"cannot map nets to drains: {e}")
            return
        d = self.i(self.r["radiation.sensitive_pair_min_space"])
        for a, b in pairs:
            ra, rb = drains.get(a.upper()), drains.get(b.upper())
            if ra is None or rb is None or ra.is_empty() or rb.is_empty():
                self.add("RH.SD", name, whole, f"pair ({a}, {b}): net without drain in the layout")
                continue
            for ep in ra.separation_check(rb, d, False, kdb.Metrics.Euclidian).each():
                dist = ep.distance() * self.dbu
                self.add("RH.SD", name, ep.bbox(),
                         f"drains of {a} and {b} {dist:.3f} um apart < sensitive_pair_min_space "
                         f"{self.r['radiation.sensitive_pair_min_space']}")


class NetMapError(Exception):
    pass


def drains_by_net(ly, top, cdl):
    """Schematic net name (upper case) -> Region of S/D Activ of that net, via a
    klayout.db MOS4 extraction compared against the hand-written schematic."""
    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(ly, top, []))
    L = {k: lvs.make_polygon_layer(ly.layer(*v), k) for k, v in GDS.items() if k not in ("prb", "nsd", "via1", "m2")}
    m1t = lvs.make_text_layer(ly.layer(*TEXT["m1"]), "m1t")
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
    for a, b in ((nsd, L["cont"]), (psdd, L["cont"]), (poly, L["cont"]), (ptap, L["cont"]), (ntap, L["cont"]),
                 (L["cont"], L["m1"]), (ptap, sub), (ntap, nw), (L["m1"], m1t)):
        lvs.connect(a, b)
    for reg in (nsd, psdd, poly, ptap, ntap, L["cont"], L["m1"], sub, nw):
        lvs.connect(reg)
    below = L["m1"]
    for k, (via, metal, text) in enumerate(STACK):
        v = lvs.make_polygon_layer(ly.layer(*via), f"via{k + 1}")
        m = lvs.make_polygon_layer(ly.layer(*metal), f"metal{k + 2}")
        t = lvs.make_text_layer(ly.layer(*text), f"metal{k + 2}t")
        for a, b in ((below, v), (v, m), (m, t)):
            lvs.connect(a, b)
        lvs.connect(v)
        lvs.connect(m)
        below = m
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
        raise NetMapError(f"layout does not match {Path(cdl).name}")
    out = {}
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        for np in xref.each_net_pair(cp):
            a, b = np.first(), np.second()
            if a is None or b is None:
                continue
            reg = (lvs.shapes_of_net(a, nsd, True) + lvs.shapes_of_net(a, psdd, True)).merged()
            out[b.name.upper()] = reg
    return out


def check(gds, topcell, pairs=None, cdl=None, r=None):
    """-> list of Violation for the top cell of gds. pairs/cdl default to the
    library cell's CellSpec.sensitive_pairs and cells/<cell>/<cell>.cdl."""
    r = r or _rules.load()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    if top is None:
        raise ValueError(f"{gds}: no cell {topcell}")
    if pairs is None:
        pairs, cdl = _library_pairs(topcell)
    deck = Deck(ly, top, r)
    wins = deck.windows()
    if not wins:
        deck.add("RH.GR.closed", topcell, top.bbox(), "no prBoundary: no cell window")
    for b, n in wins:
        deck.check_window(b, n)
    deck.check_rows(wins)
    deck.check_pairs(pairs, cdl)
    return deck.out


def _library_pairs(cell):
    from .. import library
    try:
        spec = library.get(cell)
    except library.UnknownCell:
        return (), None
    return tuple(spec.sensitive_pairs), ROOT / "cells" / cell / f"{cell}.cdl"


def write_lyrdb(viol, path, topcell, gds):
    db = rdb.ReportDatabase(f"zuna-tally RH deck: {topcell}")
    db.generator = "zunatally.checks.rhdeck"
    db.original_file = str(gds)
    db.top_cell_name = topcell
    cats, cells = {}, {}
    for v in viol:
        if v.rule not in cats:
            cats[v.rule] = db.create_category(v.rule)
        if v.cell not in cells:
            cells[v.cell] = db.create_cell(v.cell)
        item = db.create_item(cells[v.cell].rdb_id(), cats[v.rule].rdb_id())
        item.add_value(v.box)
        item.add_value(v.msg)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    db.save(str(path))


def run(gds, topcell, out_dir=None, pairs=None, cdl=None, r=None):
    viol = check(gds, topcell, pairs, cdl, r)
    out_dir = Path(out_dir or runs.folder("rhdeck", topcell))
    db = out_dir / "rhdeck.lyrdb"
    write_lyrdb(viol, db, topcell, gds)
    rules_hit = sorted({v.rule for v in viol})
    return {"ok": not viol, "errors": len(viol), "rules": rules_hit,
            "violations": [str(v) for v in viol[:50]], "lyrdb": str(db),
            "verdict": "clean" if not viol else f"{len(viol)} violations {','.join(rules_hit)}"}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("--out", help="report directory (default build/rhdeck/<topcell>)")
    ap.add_argument("--pairs", help="sensitive pairs a:b,c:d (default: the cell's CellSpec)")
    ap.add_argument("--cdl", help="schematic for --pairs")
    a = ap.parse_args(argv)
    if not Path(a.gds).is_file():
        print(f"error: {a.gds}: no such file", file=sys.stderr)
        return 2
    pairs = None
    if a.pairs:
        pairs = [tuple(p.split(":")) for p in a.pairs.split(",")]
        if any(len(p) != 2 for p in pairs) or not a.cdl:
            print(f"error: --pairs {a.pairs!r}: want a:b,... and --cdl", file=sys.stderr)
            return 2
    try:
        res = run(a.gds, a.topcell, a.out, pairs, a.cdl)
    except (_rules.RuleError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for v in res["violations"]:
        print(v)
    print(f"rhdeck {a.topcell}: {res['verdict']} ({res['lyrdb']})")
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
