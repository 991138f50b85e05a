"""Static first-delivery cells: inverters, buffers, ties, fill, spare.

Gate pads sit on Metal2 tracks (@k) where an input pin needs them; drains
that cross the well edge are joined by a vertical Metal1 strap; the one free
horizontal Metal1 track in the middle band (j=5, y=2.10) and j=6 (y=2.52)
carry the jogs.
"""
from ..canvas import CellSpec, Wire

M1 = "Metal1"
PIN_W = 0.29      # stub width equal to the pin landing height: no notches


def _rails(n_cols, p_cols):
    return ([Wire(M1, "VSS", [f"n{i}", "vss"]) for i in n_cols]
            + [Wire(M1, "VDD", [f"p{i}", "vdd"]) for i in p_cols])


def _strap(net, i, j=None):
    return Wire(M1, net, [f"n{i}", f"p{j if j is not None else i}"])


def _inv(name, fingers, pin_y):
    n = ["VSS"]
    p = ["VDD"]
    for f in range(fingers):
        last = f == fingers - 1
        g = "A" + ("" if last else "=") + ("@1" if f == 0 else "-")
        d = "Y" if f % 2 == 0 else "VSS"
        n += [g, d]
        p += [g, "Y" if f % 2 == 0 else "VDD"]
    if fingers == 1:
        n[1] = p[1] = "A@1"
    ys = [i for i in range(2, len(n), 4)]
    wires = _rails(range(0, len(n), 4), range(0, len(n), 4)) + [_strap("A", 1)]
    wires += [_strap("Y", i) for i in ys]
    pins = {"A": (1, 5)}
    if len(ys) == 1:
        wires.append(Wire(M1, "Y", [(f"n{ys[0]}", 2.52), ("t", pin_y, 6)], width=PIN_W))
        pins["Y"] = (pin_y, 6)
    else:
        wires.append(Wire(M1, "Y", [(f"n{ys[0]}", 2.10), (f"n{ys[-1]}", 2.10)], width=PIN_W))
        pins["Y"] = (pin_y, 5)
    return CellSpec(name=name, family="basic", ports={"A": "input", "Y": "output"},
                    N=n, P=p, wires=wires, pins=pins, kit_equiv=f"sg13g2_inv_{fingers}",
                    function={"Y": "!A"})


def inv_x1():
    return _inv("zt_inv_x1", 1, 3)


def inv_x2():
    return _inv("zt_inv_x2", 2, 3)


def inv_x4():
    return _inv("zt_inv_x4", 4, 4)


def _buf(name, f1, f2, wn1, wp1, y_pin, kit):
    """Stage 1 (f1 fingers, A -> nA) then an active break, stage 2 (f2 fingers, nA -> Y)."""
    n, p = ["nA"], ["nA"]
    for f in range(f1):
        last = f == f1 - 1
        g = f"A:{wn1}" + ("" if last else "=") + ("@1" if f == 0 else "-")
        gp = f"A:{wp1}" + ("" if last else "=") + ("@1" if f == 0 else "-")
        n += [g, "VSS" if f % 2 == 0 else "nA"]
        p += [gp, "VDD" if f % 2 == 0 else "nA"]
    # stage-1 output diffusion column(s) on nA
    n_na = [i for i in range(0, len(n), 2) if n[i] == "nA"]
    rails1 = [i for i in range(0, len(n), 2) if n[i] == "VSS"]
    if n[-1] == "VSS":
        n[-1], p[-1] = "VSS+", "VDD+"
        s2 = len(n) - 1
        share = True
    else:
        n[-1], p[-1] = "nA|VSS+", "nA|VDD+"
        s2 = len(n) - 1
        share = False
    for f in range(f2):
        last = f == f2 - 1
        g = "nA" + ("" if last else "=") + ("<" if f == 0 else "-")
        n += [g, "Y" if f % 2 == 0 else "VSS"]
        p += [g, "Y" if f % 2 == 0 else "VDD"]
    g2 = s2 + 1
    ys = [i for i in range(g2 + 1, len(n), 4)]
    wires = [_strap("A", 1), _strap("nA", g2)]
    wires += [_strap("nA", i) for i in n_na]
    wires += [Wire(M1, "nA", [(f"n{n_na[0]}", 2.10), (f"n{g2}", 2.10)])]
    wires += [_strap("Y", i) for i in ys]
    ncols = [i for i in range(0, len(n), 2) if n[i].rstrip("+") == "VSS"] + ([s2] if not share else [])
    pcols = [i for i in range(0, len(p), 2) if p[i].rstrip("+") == "VDD"] + ([s2] if not share else [])
    wires += [Wire(M1, "VSS", [(f"n{i}R" if "|" in n[i] else f"n{i}"), "vss"]) for i in ncols]
    wires += [Wire(M1, "VDD", [(f"p{i}R" if "|" in p[i] else f"p{i}"), "vdd"]) for i in pcols]
    pins = {"A": (1, 5)}
    if len(ys) == 1:
        wires.append(Wire(M1, "Y", [(f"n{ys[0]}", 2.52), ("t", y_pin, 6)], width=PIN_W))
        pins["Y"] = (y_pin, 6)
    else:
        wires.append(Wire(M1, "Y", [(f"n{ys[0]}", 2.10), (f"n{ys[-1]}", 2.10)], width=PIN_W))
        pins["Y"] = (y_pin, 5)
    return CellSpec(name=name, family="basic", ports={"A": "input", "Y": "output"},
                    N=n, P=p, wires=wires, pins=pins, extra_left=0.35, kit_equiv=kit,
                    function={"Y": "A"})


def buf_x2():
    return _buf("zt_buf_x2", 1, 2, 0.50, 0.65, 5, "sg13g2_buf_2")


def buf_x8():
    return _buf("zt_buf_x8", 2, 8, 0.74, 0.97, 9, "sg13g2_buf_8")


def tiehi():
    """HI through a PMOS whose gate n1 is held near VSS by a diode-connected NMOS."""
    return CellSpec(
        name="zt_tiehi", family="basic", ports={"HI": "output"}, cls="CORE TIEHIGH",
        kit_equiv="sg13g2_tiehi", kind="tie", function={"HI": "1"},
        N=["VSS", "n1:0.30@1", "n1"], P=["VDD", "n1@1", "HI"],
        wires=_rails([0], [0]) + [
            _strap("n1", 1),
            Wire(M1, "n1", ["n2", ("n2", 2.10), ("n1", 2.10)]),
            Wire(M1, "HI", ["p2", ("p2", 2.52)]),
            Wire(M1, "HI", [("p2", 2.52), ("t", 3, 6)], width=PIN_W)],
        pins={"HI": (3, 6)},
    )


def tielo():
    """LO through an NMOS whose gate n1 is held near VDD by a diode-connected PMOS."""
    return CellSpec(
        name="zt_tielo", family="basic", ports={"LO": "output"}, cls="CORE TIELOW",
        kit_equiv="sg13g2_tielo", kind="tie", function={"LO": "0"},
        N=["VSS", "n1@1", "LO"], P=["VDD", "n1:0.30@1", "n1"],
        wires=_rails([0], [0]) + [
            _strap("n1", 1),
            Wire(M1, "n1", ["p2", ("p2", 2.52), ("p1", 2.52)]),
            Wire(M1, "LO", ["n2", ("n2", 2.10)]),
            Wire(M1, "LO", [("n2", 2.10), ("t", 3, 5)], width=PIN_W)],
        pins={"LO": (3, 5)},
    )


def _fill(name, sites):
    return CellSpec(name=name, family="basic", ports={}, N=[""], P=[""], sites=sites,
                    cls="CORE SPACER", solid_taps=True, kit_equiv=f"sg13g2_fill_{sites}",
                    kind="fill")


def fill_x1():
    return _fill("zt_fill_x1", 1)


def fill_x2():
    return _fill("zt_fill_x2", 2)


def spare():
    """ECO spare: an inverter (Y1) and a NAND2 (Y2) whose inputs t0 are tied low
    by an internal tie-low (diode PMOS on n1, NMOS pulls t0 to VSS)."""
    return CellSpec(
        name="zt_spare", family="basic", ports={"Y1": "output", "Y2": "output"},
        kind="spare", function={"Y1": "1", "Y2": "1"},
        N=["VSS", "n1@1", "t0|VSS", "t0=<", "Y1|Y2", "t0=-", "~m", "t0-", "VSS"],
        P=["VDD", "n1:0.30@1", "n1|VDD", "t0=<", "Y1|VDD", "t0=-", "Y2", "t0-", "VDD"],
        wires=[Wire(M1, "VSS", ["n0", "vss"]), Wire(M1, "VSS", ["n2R", "vss"]),
               Wire(M1, "VSS", ["n8", "vss"]), Wire(M1, "VDD", ["p0", "vdd"]),
               Wire(M1, "VDD", ["p2R", "vdd"]), Wire(M1, "VDD", ["p4R", "vdd"]),
               Wire(M1, "VDD", ["p8", "vdd"]),
               _strap("n1", 1),
               Wire(M1, "n1", ["p2L", ("p2L", 2.52), ("p1", 2.52)]),
               _strap("t0", 3),
               Wire(M1, "t0", ["n2L", ("n2L", 2.10), ("n3", 2.10)]),
               Wire(M1, "Y1", ["n4L", "p4L"]),
               Wire(M1, "Y2", ["n4R", ("n4R", 2.52), ("p6", 2.52), "p6"]),
               Wire(M1, "Y1", [("n4L", 2.10), ("t", 5, 5)], width=PIN_W),
               Wire(M1, "Y2", [("p6", 2.94), ("t", 7, 7)], width=PIN_W)],
        pins={"Y1": (5, 5), "Y2": (7, 7)},
    )


CELLS = [inv_x1, inv_x2, inv_x4, buf_x2, buf_x8, tiehi, tielo, fill_x1, fill_x2, spare]
