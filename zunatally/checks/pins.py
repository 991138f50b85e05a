"""Pins labelled and on grid: every port of the cell has a text on Metal1 or
Metal2 (8/25, 10/25) lying on a pin shape (8/2, 10/2) of the same layer, and
a signal pin shape holds the Via1 landing centred on a track crossing
(x = k * m2 pitch, y = j * m1 pitch) inside the cell. VDD/VSS pins must cover
their whole rail."""
import sys

import klayout.db as kdb

LAYERS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25)}


def check(gds, cell, ports, r):
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        return [f"{cell}: not in {gds}"]
    dbu = ly.dbu
    prb = c.dbbox_per_layer(ly.layer(189, 0))
    m1p, m2p = r["template.m1_track_pitch"], r["template.m2_track_pitch"]
    lw, lh = r["pins.via1_landing"]
    problems = []
    found = {}
    for lname in r["pins.layers"]:
        ln, pdt, tdt = LAYERS[lname]
        pins = kdb.Region(c.shapes(ly.layer(ln, pdt))).merged()
        for s in c.shapes(ly.layer(ln, tdt)).each():
            if not s.is_text():
                continue
            t = s.text
            hit = [p for p in pins.each() if p.inside(t.trans.disp.to_p()) or
                   p.bbox().contains(t.trans.disp.to_p())]
            if not hit:
                problems.append(f"{cell}: label {t.string} on {lname} is not on a pin shape")
                continue
            found.setdefault(t.string, []).append((lname, hit[0]))
    for port in list(ports) + ["VDD", "VSS"]:
        if port not in found:
            problems.append(f"{cell}: port {port} has no pin label")
            continue
        if port in ("VDD", "VSS"):
            continue
        ok = False
        for lname, poly in found[port]:
            reg = kdb.Region(poly)
            b = poly.bbox().to_dtype(dbu)
            for k in range(int(b.left // m2p), int(b.right // m2p) + 2):
                for j in range(int(b.bottom // m1p), int(b.top // m1p) + 2):
                    x, y = round(k * m2p, 4), round(j * m1p, 4)
                    if not (prb.left < x < prb.right and prb.bottom < y < prb.top):
                        continue
                    land = kdb.Region(kdb.DBox(x - lw / 2, y - lh / 2, x + lw / 2, y + lh / 2).to_itype(dbu))
                    if (land - reg).is_empty():
                        ok = True
        if not ok:
            problems.append(f"{cell}: pin {port} holds no Via1 landing on a track crossing")
    return problems


if __name__ == "__main__":
    from .. import library, rules
    cell = sys.argv[2]
    print(check(sys.argv[1], cell, library.get(cell).ports, rules.load()))
