"""Abutment array: every cell beside every other, each also mirrored (FN), in
rows that alternate N / FS so that neighbouring rows share a rail.

Row r holds, for every cell i, the pair  cell_i | mirror(cell_(i+r) mod n),
so across the rows every ordered pair of cells abuts once with the second
mirrored, and the pairs' seams give more combinations.
"""
import sys
from pathlib import Path

import klayout.db as kdb

TOP = "zt_abut_array"


def build(lib_gds, out_gds, names=None, row_height=5.04):
    ly = kdb.Layout()
    ly.read(str(lib_gds))
    cells = {c.name: c for c in ly.each_cell() if c.name != TOP}
    names = names or sorted(cells)
    top = ly.create_cell(TOP)
    dbu = ly.dbu
    h = round(row_height / dbu)
    prb = ly.layer(189, 0)
    width = {n: cells[n].dbbox_per_layer(prb).width() for n in names}
    n = len(names)
    for r in range(n):
        x = 0
        flip = r % 2 == 1
        y0 = (r + 1) * h if flip else r * h
        seq = []
        for i in range(n):
            seq += [(names[i], False), (names[(i + r) % n], True)]
        for name, mirror in seq:
            w = round(width[name] / dbu)
            if not flip and not mirror:
                t = kdb.Trans(0, False, x, y0)
            elif not flip and mirror:
                t = kdb.Trans(2, True, x + w, y0)      # mirror about the y axis (FN)
            elif flip and not mirror:
                t = kdb.Trans(0, True, x, y0)          # mirror about the x axis (FS)
            else:
                t = kdb.Trans(2, False, x + w, y0)     # both (S)
            top.insert(kdb.CellInstArray(cells[name].cell_index(), t))
            x += w
    o = kdb.SaveLayoutOptions()
    o.gds2_write_timestamps = False
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds), o)
    return TOP


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2])
