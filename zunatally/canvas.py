"""The row template (canvas) and the stick-diagram placer every cell uses.

A cell is described by two rows of tokens, one for the NMOS region and one for
the PMOS region, on shared columns (even index = diffusion, odd index = gate):

    N = ["VSS", "A", "Y"]        diffusion VSS | gate A | diffusion Y
    P = ["VDD", "A", "Y"]

Diffusion tokens:  "net"  contacted diffusion on net
                   "~net" uncontacted shared diffusion (series node)
                   "a|b"  active break: contacted a, gap, contacted b
                   ""     no diffusion in this row
Gate tokens:       "net" (optionally "net:w" width, "net<" / "net>" pad shifted
                   left/right), or "." for no transistor in this row.

Transistors, geometry and the circuit are built with PDKMaster (the kit's
c4m-pdk-ihpsg13g2 technology); routing is given by the cell as Metal1/Metal2
paths between anchors. The frame (rails, the two closed guard rings, the fixed
pSD/NWell edges, prBoundary) comes from the rule table.
"""
import re
from dataclasses import dataclass, field
from typing import Optional

from pdkmaster.technology import geometry as geo
from pdkmaster.design import cell as pcell
from pdkmaster.io.klayout import export2db
from c4m.pdk.ihpsg13g2.pdkmaster import tech, cktfab, layoutfab, gds_layers, textgds_layers

from . import rules as _rules

PR = tech.primitives
ACTIV, POLY, CONT = PR["Activ"], PR["GatPoly"], PR["Cont"]
M1, M2, VIA1 = PR["Metal1"], PR["Metal2"], PR["Via1"]
M3, VIA2 = PR["Metal3"], PR["Via2"]
M4, VIA3 = PR["Metal4"], PR["Via3"]
PSD, NWELL = PR["pSD"], PR["NWell"]
NMOS, PMOS = PR["sg13g2_lv_nmos"], PR["sg13g2_lv_pmos"]

# kit rule values used for placement, taken from the kit technology
CW = CONT.width                                   # 0.16
CNT_ACT_ENC = CONT.min_bottom_enclosure[0].max()  # 0.07 (Cnt.c)
CNT_POLY_ENC = CONT.min_bottom_enclosure[1].max()  # 0.07 (Cnt.d)
CNT_SPACE = CONT.min_space                         # 0.18
CNT_GATE = 0.11                                    # Cnt.f
CNT_ACT_SPACE = 0.14                               # Cnt.e (Cont on GatPoly to Activ)
M1_W, M1_S = M1.min_width, M1.min_space            # 0.16, 0.18
M1_END = 0.05                                      # M1.c1
M2_W = 0.21                                        # Mn.a 0.20; 0.21 = the via landing, no steps
V1_W = VIA1.width                                  # 0.19
POLY_S = POLY.min_space                            # 0.18
ACT_S = ACTIV.min_space                            # 0.21
GRID = tech.grid
WIDE_GAP = 0.12     # extra gap after a diffusion marked '+'; lets a pad shift over it


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class CellError(Exception):
    pass


@dataclass
class Wire:
    layer: str                 # "Metal1" or "Metal2"
    net: str
    points: list               # anchors or (x, y); Manhattan segments between them
    width: Optional[float] = None
    vias: tuple = ()           # indices of points that get a Via1 (Metal1<->Metal2)
    land: Optional[float] = None  # Metal1 landing length at those vias (default: rule table)
    vias2: tuple = ()          # indices of points that get a Via2 (Metal2<->Metal3)
    vias3: tuple = ()          # indices of points that get a Via3 (Metal3<->Metal4)


@dataclass
class CellSpec:
    name: str
    ports: dict                              # signal port -> "input" | "output"
    N: list
    P: list
    wires: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)  # port -> (k, j) track crossing
    sites: Optional[int] = None
    wn: float = 0.74
    wp: float = 0.97
    cls: str = "CORE"                         # LEF class
    solid_taps: bool = False                  # fill: whole N/P region is tap Activ
    extra_left: float = 0.0                   # room left of the first column (e.g. an input pad)
    kit_equiv: Optional[str] = None           # the kit cell of equal function, for area ratios
    # what the cell does, for views and benches (the Verilog model in cells/<cell>/ is the reference):
    # kind: comb | tie | fill | spare | dyn_n | dyn_p | latch | seq
    kind: str = "comb"
    function: dict = field(default_factory=dict)   # output -> Liberty boolean expression
    clock: Optional[str] = None                    # clock pin of dynamic and sequential cells
    family: str = ""
    sensitive_pairs: tuple = ()               # ((netA, netB), ...) own rule RH.SD
    # storage of latch / seq cells, as Liberty states it (views, zunatally/char/seqmodel.py):
    # {"enable": "CK", "data_in": "D"} (latch) or {"clocked_on": "CK", "next_state": "!R&(T^IQ)"} (ff)
    state: dict = field(default_factory=dict)


class Template:
    """Fixed frame values from the rule table."""

    def __init__(self, r=None):
        self.r = r or _rules.load()
        r = self.r
        self.H = r["template.row_height"]
        self.site = r["template.site_width"]
        self.yw = r["template.nwell_edge_y"]
        self.na = r["template.nmos_active"]
        self.pa = r["template.pmos_active"]
        self.L = r["template.gate_length"]
        self.rail_w = r["template.rail_width"]
        self.strip = r["guard_ring.rail_strip_width"]
        self.side = r["guard_ring.side_strip_width"]
        self.pmid = r["guard_ring.ptap_mid"]
        self.nmid = r["guard_ring.ntap_mid"]
        self.cpitch = r["guard_ring.contact_pitch"]
        self.m1p = r["template.m1_track_pitch"]
        self.m2p = r["template.m2_track_pitch"]
        self.via_land = tuple(r["pins.via1_landing"])   # (across, along) a vertical Metal1
        # gate contact pads: N pad just above the NMOS region, P pad just below PMOS
        pad = CW + 2 * CNT_POLY_ENC
        self.npad_y = snap(self.na[1] + CNT_ACT_SPACE + CW / 2)
        self.ppad_y = snap(self.pa[0] - CNT_ACT_SPACE - CW / 2)
        assert self.npad_y + pad / 2 + 0.07 <= self.pmid[0] + 1e-9, "N pad hits ptap mid strip"
        assert self.ppad_y - pad / 2 - 0.07 >= self.nmid[1] - 1e-9, "P pad hits ntap mid strip"
        # S/D contact columns keep Metal1 clear of the pad Metal1 diagonally
        # pad Metal1 is 0.26 wide (endcaps left/right) and 0.16 tall
        self.ncont_top = snap(self.npad_y - CW / 2 - M1_S - M1_END)
        self.pcont_bot = snap(self.ppad_y + CW / 2 + M1_S + M1_END)
        # horizontal margins to the side strips (pSD.d / pSD.j for N, pSD.c / pSD.i for P)
        self.n_act_x0 = self.side / 2 + 0.03 + 0.18         # ring pSD edge + pSD.d
        self.n_gate_x0 = self.side / 2 + 0.03 + 0.30        # ring pSD edge + pSD.j
        self.p_psd_x0 = self.side / 2 + 0.18                # ntap Activ + pSD.d
        self.p_act_x0 = self.p_psd_x0 + 0.18                # pSD.c
        self.p_gate_x0 = self.p_psd_x0 + 0.30               # pSD.i


_GATE_RE = re.compile(r"^(?P<net>[A-Za-z_][A-Za-z0-9_]*)(:(?P<w>[0-9.]+))?(?P<flags>[<>=@0-9-]*)$")


def _gate(tok):
    """'A:0.5=@3' -> (net, width or None, flags, pad track or None).
    flags: '<'/'>' pad shifted left/right, '-' no pad, '=' poly bar to the next
    gate, '@k' pad centred on Metal2 track k."""
    m = _GATE_RE.match(tok)
    if not m:
        raise CellError(f"bad gate token {tok!r}")
    fl = m.group("flags")
    track = None
    mt = re.search(r"@(\d+)", fl)
    if mt:
        track = int(mt.group(1))
        fl = fl.replace(mt.group(0), "")
    if re.search(r"[0-9@]", fl):
        raise CellError(f"bad gate token {tok!r}")
    return m.group("net"), (float(m.group("w")) if m.group("w") else None), set(fl), track


def _gate_flags(tok):
    return _gate(tok)[2]


def _parse_gate(tok):
    net, w, fl, _ = _gate(tok)
    return net, w, (-1 if "<" in fl else 1 if ">" in fl else 0)


class Builder:
    """Builds one cell: PDKMaster circuit + layout, then a KLayout cell."""

    def __init__(self, spec: CellSpec, tpl: Template = None):
        self.s = spec
        self.t = tpl or Template()
        if len(spec.N) != len(spec.P) or len(spec.N) % 2 != 1:
            raise CellError(f"{spec.name}: N and P rows must have the same odd token count")
        self.ncol = len(spec.N)
        # a '+' after a diffusion token widens the gap to the next gate (room for a pad)
        self.wide = [i % 2 == 0 and (spec.N[i].endswith("+") or spec.P[i].endswith("+"))
                     for i in range(self.ncol)]
        for row in (spec.N, spec.P):
            for i in range(0, self.ncol, 2):
                row[i] = row[i].rstrip("+")

    # ---- column positions -------------------------------------------------
    def _diff_kind(self, tok):
        if tok == "":
            return "none"
        if "|" in tok:
            return "break"
        if tok.startswith("~"):
            return "plain"
        return "contact"

    def place_columns(self):
        t = self.t
        if self.ncol == 1:
            if self.s.sites is None:
                raise CellError(f"{self.s.name}: a cell without devices needs 'sites'")
            self.sites = self.s.sites
            self.W = snap(self.sites * t.site)
            self.x = [self.W / 2]
            return
        half_l = t.L / 2
        pad_half = CW / 2 + CNT_POLY_ENC
        x = [0.0] * self.ncol
        cur = 0.0
        first = True
        for i in range(self.ncol):
            if i % 2 == 0:
                kinds = {self._diff_kind(self.s.N[i]), self._diff_kind(self.s.P[i])}
                if first:
                    # contact column: Activ edge = centre - (CW/2 + Cnt.c)
                    cur = max(t.n_act_x0, t.p_act_x0) + CW / 2 + CNT_ACT_ENC
                    first = False
                x[i] = snap(cur)
                if "break" in kinds:
                    # break = two contact columns 0.51 apart; stored as left one
                    cur += 2 * (CW / 2 + CNT_ACT_ENC) + ACT_S
                step = 0.0
                for row in (self.s.N, self.s.P):
                    k = self._diff_kind(row[i])
                    if k in ("contact", "break"):
                        step = max(step, CW / 2 + CNT_GATE + half_l)
                    elif k == "plain":
                        step = max(step, (2 * pad_half + POLY_S) / 2)
                    else:
                        step = max(step, CW / 2 + CNT_GATE + half_l)
                cur += step + (WIDE_GAP if self.wide[i] else 0.0)
            else:
                x[i] = snap(cur)
                step = 0.0
                for row in (self.s.N, self.s.P):
                    k = self._diff_kind(row[i + 1])
                    if k in ("contact", "break", "none"):
                        step = max(step, half_l + CNT_GATE + CW / 2)
                    else:
                        step = max(step, (2 * pad_half + POLY_S) / 2)
                cur += step
        # gates must respect pSD margins at the left edge
        g1 = x[1] - half_l
        need = max(t.n_gate_x0, t.p_gate_x0) - g1
        if need > 0:
            x = [snap(v + need) for v in x]
        right = x[-1] + CW / 2 + CNT_ACT_ENC
        if "|" in self.s.N[-1] or "|" in self.s.P[-1]:
            right += 2 * (CW / 2 + CNT_ACT_ENC) + ACT_S
        right_margin = max(t.n_act_x0, t.p_act_x0)
        if self.s.extra_left:
            x = [snap(v + self.s.extra_left) for v in x]
            right += self.s.extra_left
        width = right + right_margin
        sites = int(-(-round(width / t.site, 6) // 1))
        if self.s.sites is not None:
            if self.s.sites < sites:
                raise CellError(f"{self.s.name}: needs {sites} sites, spec says {self.s.sites}")
            sites = self.s.sites
        self.W = snap(sites * t.site)
        # centre the devices in the cell
        shift = snap((self.W - (right + right_margin)) / 2)
        self.x = [snap(v + shift) for v in x]
        self.sites = sites

    # ---- anchors --------------------------------------------------------------
    def anchor(self, a):
        """'n3' / 'p3': column 3 in the N/P row; for a diffusion the end of its
        contact column Metal1 nearest the middle, for a gate its pad centre;
        'n3L'/'n3R' for the two sides of a break; 'vss'/'vdd' rail centre y."""
        t = self.t
        if a in ("vss", "VSS"):
            return (None, 0.0)
        if a in ("vdd", "VDD"):
            return (None, t.H)
        row, rest = a[0], a[1:]
        far = rest.endswith("^")          # the contact farthest from the middle
        rest = rest.rstrip("^")
        side = None
        if rest[-1] in "LR":
            side, rest = rest[-1], rest[:-1]
        i = int(rest)
        x = self.x[i]
        if i % 2 == 0 and side == "R":
            x = snap(x + 2 * (CW / 2 + CNT_ACT_ENC) + ACT_S)
        if i % 2 == 1:
            return (self.pad_x(row, i), t.npad_y if row == "n" else t.ppad_y)
        ys = self._col_positions(*self.cont_span(row, i, side))
        if far:
            return (x, ys[0] if row == "n" else ys[-1])
        return (x, ys[-1] if row == "n" else ys[0])

    pad_shift = 0.2

    def pad_x(self, row, i):
        tok = (self.s.N if row == "n" else self.s.P)[i]
        _, _, fl, track = _gate(tok)
        if track is not None:
            return snap(track * self.t.m2p)
        return snap(self.x[i] + (-1 if "<" in fl else 1 if ">" in fl else 0) * self.pad_shift)

    def cont_span(self, row, i, side=None):
        """y range of the contact column (contacts only) in a row at column i
        (side 'L'/'R' for the two halves of an active break)."""
        t = self.t
        if side is None:
            w = self.diff_width(row, i)
        else:
            w = self.gate_w(row, i - 1 if side == "L" else i + 1)
        if row == "n":
            a0 = t.na[0]
            a1 = a0 + w
            return (snap(a0 + CNT_ACT_ENC), snap(min(a1 - CNT_ACT_ENC, t.ncont_top)))
        a1 = t.pa[1]
        a0 = a1 - w
        return (snap(max(a0 + CNT_ACT_ENC, t.pcont_bot)), snap(a1 - CNT_ACT_ENC))

    def diff_width(self, row, i):
        toks = self.s.N if row == "n" else self.s.P
        ws = []
        for g in (i - 1, i + 1):
            if 0 <= g < self.ncol and toks[g] != ".":
                ws.append(self.gate_w(row, g))
        if not ws:
            raise CellError(f"{self.s.name}: diffusion {row}{i} has no transistor")
        return min(ws)

    def gate_w(self, row, i):
        toks = self.s.N if row == "n" else self.s.P
        _, w, _ = _parse_gate(toks[i])
        if w is None:
            w = self.s.wn if row == "n" else self.s.wp
        lim = (self.t.na[1] - self.t.na[0]) if row == "n" else (self.t.pa[1] - self.t.pa[0])
        if w > lim + 1e-9:
            raise CellError(f"{self.s.name}: {row}{i} width {w} exceeds region {lim:.2f}")
        return w

    def resolve(self, pt, prev=None):
        """Point: anchor string, (x, y) numbers/anchors, or ('t', k, j) track crossing."""
        if isinstance(pt, str):
            x, y = self.anchor(pt)
            if x is None:
                x = prev[0]
            return (x, y)
        if pt[0] == "t":
            return (snap(pt[1] * self.t.m2p), snap(pt[2] * self.t.m1p))
        x, y = pt
        if isinstance(x, str):
            x = self.anchor(x)[0]
        if isinstance(y, str):
            y = self.anchor(y)[1]
        if x is None:
            x = prev[0]
        return (snap(x), snap(y))

    # ---- build ------------------------------------------------------------------
    def build(self):
        self.place_columns()
        s, t = self.s, self.t
        cell = pcell.Cell(name=s.name, tech=tech, cktfab=cktfab, layoutfab=layoutfab)
        ckt = cell.new_circuit()
        nets = {}

        def net(name):
            if name not in nets:
                ext = name in s.ports or name in ("VDD", "VSS")
                nets[name] = ckt.new_net(name=name, external=ext)
            return nets[name]

        net("VDD"), net("VSS")
        for p in s.ports:
            net(p)
        devices = []   # (row, col, inst)
        for row, toks, prim, bulk in (("n", s.N, NMOS, "VSS"), ("p", s.P, PMOS, "VDD")):
            for i in range(1, self.ncol, 2):
                if toks[i] == ".":
                    continue
                g, _, _ = _parse_gate(toks[i])
                left = self._side_net(toks[i - 1], "R")
                right = self._side_net(toks[i + 1], "L")
                if left is None or right is None:
                    raise CellError(f"{s.name}: gate {row}{i} lacks diffusion on a side")
                inst = ckt.instantiate(prim, name=f"m{row}{i}", w=self.gate_w(row, i), l=t.L)
                net(left).childports += inst.ports["sourcedrain1"]
                net(g).childports += inst.ports["gate"]
                net(right).childports += inst.ports["sourcedrain2"]
                net(bulk).childports += inst.ports["bulk"]
                devices.append((row, i, inst))
        self.nets = nets
        lo = cell.new_circuitlayouter()
        self.lo = lo
        self._frame(lo, nets)
        for row, i, inst in devices:
            w = self.gate_w(row, i)
            yc = t.na[0] + w / 2 if row == "n" else t.pa[1] - w / 2
            lo.place(inst, x=self.x[i], y=snap(yc))
            self._gate_poly(lo, row, i, w)
        self._diffusions(lo)
        for wire in s.wires:
            self._wire(lo, wire)
        self.cell = cell
        self.devices = devices
        return cell

    def _side_net(self, tok, side):
        if tok == "":
            return None
        if "|" in tok:
            a, b = tok.split("|")
            return (b if side == "R" else a) or None
        return tok.lstrip("~")

    def _rect(self, lo, layer, netname, x0, y0, x1, y1):
        shape = geo.Rect(left=snap(x0), bottom=snap(y0), right=snap(x1), top=snap(y1))
        if netname is None:
            lo.layout.add_shape(layer=layer, net=None, shape=shape)
        else:
            lo.add_wire(net=self.nets[netname], wire=layer, shape=shape)

    def _frame(self, lo, nets):
        t, W, H = self.t, self.W, self.t.H
        hs, hr = t.strip / 2, t.rail_w / 2
        sw = t.side / 2
        # Metal1 rails, centred on the cell edge
        self._rect(lo, M1, "VSS", 0, -hr, W, hr)
        self._rect(lo, M1, "VDD", 0, H - hr, W, H + hr)
        # ptap ring: VSS strip, mid strip, two side strips (shared with neighbours)
        lo.layout.add_shape(layer=ACTIV, net=nets["VSS"], shape=geo.Rect(
            left=-sw, bottom=-hs, right=W + sw, top=hs))
        lo.layout.add_shape(layer=ACTIV, net=nets["VSS"], shape=geo.Rect(
            left=-sw, bottom=t.pmid[0], right=W + sw, top=t.pmid[1]))
        for xe in (0.0, W):
            lo.layout.add_shape(layer=ACTIV, net=nets["VSS"], shape=geo.Rect(
                left=xe - sw, bottom=-hs, right=xe + sw, top=t.pmid[1]))
        if self.s.solid_taps:
            lo.layout.add_shape(layer=ACTIV, net=nets["VSS"], shape=geo.Rect(
                left=-sw, bottom=-hs, right=W + sw, top=t.pmid[1]))
            lo.layout.add_shape(layer=ACTIV, net=nets["VDD"], shape=geo.Rect(
                left=-sw, bottom=t.nmid[0], right=W + sw, top=H + hs))
            lo.layout.add_shape(layer=PSD, net=None, shape=geo.Rect(
                left=-sw - 0.03, bottom=-t.r["template.psd_ring_bottom_top"], right=W + sw + 0.03,
                top=t.r["template.psd_ring_mid"][1]))
        prb = t.r["template.psd_ring_bottom_top"]
        pm = t.r["template.psd_ring_mid"]
        for shape in (geo.Rect(left=-sw - 0.03, bottom=-prb, right=W + sw + 0.03, top=prb),
                      geo.Rect(left=-sw - 0.03, bottom=pm[0], right=W + sw + 0.03, top=pm[1])):
            lo.layout.add_shape(layer=PSD, net=None, shape=shape)
        for xe in (0.0, W):
            lo.layout.add_shape(layer=PSD, net=None, shape=geo.Rect(
                left=xe - sw - 0.03, bottom=-prb, right=xe + sw + 0.03, top=pm[1]))
        # ntap ring in NWell
        for shape in (geo.Rect(left=-sw, bottom=H - hs, right=W + sw, top=H + hs),
                      geo.Rect(left=-sw, bottom=t.nmid[0], right=W + sw, top=t.nmid[1]),
                      geo.Rect(left=-sw, bottom=t.nmid[0], right=sw, top=H + hs),
                      geo.Rect(left=W - sw, bottom=t.nmid[0], right=W + sw, top=H + hs)):
            lo.layout.add_shape(layer=ACTIV, net=nets["VDD"], shape=shape)
        ov = t.r["template.nwell_overhang"]
        lo.layout.add_shape(layer=NWELL, net=nets["VDD"], shape=geo.Rect(
            left=-sw - ov + 0.15, bottom=t.yw, right=W + sw + ov - 0.15, top=H + hs + ov - 0.15))
        pp = t.r["template.psd_pmos"]
        has_p = any(tok not in (".", "") for tok in self.s.P[1::2])
        if has_p:
            lo.layout.add_shape(layer=PSD, net=None, shape=geo.Rect(
                left=t.p_psd_x0, bottom=pp[0], right=W - t.p_psd_x0, top=pp[1]))
        # ring contacts: along each rail strip and up each side strip
        # one rail contact per site centre: the same global grid in every cell and
        # under mirroring, so contacts of abutted cells never crowd at a seam
        xs = [snap((k + 0.5) * t.site) for k in range(self.sites)]
        for y, netn in ((0.0, "VSS"), (H, "VDD")):
            for xc in xs:
                self._cont(lo, netn, xc, y, ACTIV)
        # side columns: contacts and Metal1 straps from the rail
        for xe in (0.0, W):
            ys = self._col_positions(hr + CNT_SPACE, t.pmid[1] - 0.15 - 0.08)
            for y in ys:
                self._cont(lo, "VSS", xe, y, ACTIV)
            if ys:
                self._rect(lo, M1, "VSS", xe - M1_W / 2, 0, xe + M1_W / 2, ys[-1] + CW / 2 + M1_END)
            ys = self._col_positions(t.nmid[0] + 0.15 + 0.08, H - hr - CNT_SPACE)
            for y in ys:
                self._cont(lo, "VDD", xe, y, ACTIV)
            if ys:
                self._rect(lo, M1, "VDD", xe - M1_W / 2, ys[0] - CW / 2 - M1_END, xe + M1_W / 2, H)
        self.prb = (0.0, 0.0, W, H)

    def _col_positions(self, y0, y1):
        """Contact centres between y0 and y1 (edges of the contact column)."""
        span = y1 - y0
        if span < CW - 1e-9:
            return []
        n = int((span - CW) / self.t.cpitch + 1e-9) + 1
        c0 = y0 + (span - (CW + (n - 1) * self.t.cpitch)) / 2 + CW / 2
        return [snap(c0 + k * self.t.cpitch) for k in range(n)]

    def _cont(self, lo, netn, x, y, bottom):
        shape = geo.Rect(left=snap(x - CW / 2), bottom=snap(y - CW / 2),
                         right=snap(x + CW / 2), top=snap(y + CW / 2))
        lo.layout.add_shape(layer=CONT, net=self.nets[netn], shape=shape)

    def _gate_poly(self, lo, row, i, w):
        t = self.t
        toks = self.s.N if row == "n" else self.s.P
        g, _, _ = _parse_gate(toks[i])
        x = self.x[i]
        xp = self.pad_x(row, i)
        ph = CW / 2 + CNT_POLY_ENC
        if row == "n":
            y0, y1 = t.na[0] + w, t.npad_y
            yp = t.npad_y
        else:
            y0, y1 = t.ppad_y, t.pa[1] - w
            yp = t.ppad_y
        flags = _gate_flags(toks[i])
        self._rect(lo, POLY, g, x - t.L / 2, min(y0, y1), x + t.L / 2, max(y0, y1))
        if "=" in flags:
            nxt = toks[i + 2] if i + 2 < self.ncol else "."
            if nxt == "." or _parse_gate(nxt)[0] != g:
                raise CellError(f"{self.s.name}: poly bar from {row}{i} needs gate {g} at {row}{i + 2}")
            self._rect(lo, POLY, g, x - t.L / 2, yp - ph, self.x[i + 2] + t.L / 2, yp + ph)
        if "-" in flags:
            self._rect(lo, POLY, g, x - t.L / 2, yp - ph, x + t.L / 2, yp + ph)
            return
        self._rect(lo, POLY, g, min(x - t.L / 2, xp - ph), yp - ph,
                   max(x + t.L / 2, xp + ph), yp + ph)
        self._cont(lo, g, xp, yp, POLY)
        self._rect(lo, M1, g, xp - CW / 2 - M1_END, yp - CW / 2, xp + CW / 2 + M1_END, yp + CW / 2)

    def _diffusions(self, lo):
        t = self.t
        for row, toks in (("n", self.s.N), ("p", self.s.P)):
            for i in range(0, self.ncol, 2):
                tok = toks[i]
                kind = self._diff_kind(tok)
                if kind == "none":
                    continue
                parts = []
                if kind == "break":
                    a, b = tok.split("|")
                    parts = [(a, self.x[i], i - 1), (b, snap(self.x[i] + 2 * (CW / 2 + CNT_ACT_ENC) + ACT_S), i + 1)]
                else:
                    parts = [(tok.lstrip("~"), self.x[i], None)]
                for netn, xc, only in parts:
                    if not netn:
                        continue
                    if only is not None:
                        if not (0 <= only < self.ncol) or toks[only] == ".":
                            raise CellError(f"{self.s.name}: break side {row}{i} has no transistor")
                        w = self.gate_w(row, only)
                    else:
                        w = self.diff_width(row, i)
                    y0 = t.na[0] if row == "n" else t.pa[1] - w
                    y1 = y0 + w
                    # Activ from this column to the neighbouring gate(s)
                    gl = xc - CW / 2 - CNT_ACT_ENC
                    gr = xc + CW / 2 + CNT_ACT_ENC
                    if only is None or only == i - 1:
                        if i - 1 >= 0 and toks[i - 1] != ".":
                            gl = self.x[i - 1]
                    if only is None or only == i + 1:
                        if i + 1 < self.ncol and toks[i + 1] != ".":
                            gr = self.x[i + 1]
                    if kind == "plain":
                        gl, gr = self.x[i - 1], self.x[i + 1]
                    self._rect(lo, ACTIV, netn, min(gl, xc - CW / 2 - CNT_ACT_ENC) if kind != "plain" else gl,
                               y0, max(gr, xc + CW / 2 + CNT_ACT_ENC) if kind != "plain" else gr, y1)
                    if row == "p":
                        lo.layout.add_shape(layer=PSD, net=None, shape=geo.Rect(
                            left=snap(min(gl, xc) - 0.18 - 0.15), bottom=t.r["template.psd_pmos"][0],
                            right=snap(max(gr, xc) + 0.18 + 0.15), top=t.r["template.psd_pmos"][1]))
                    if kind == "plain":
                        continue
                    if row == "n":
                        cy0, cy1 = snap(y0 + CNT_ACT_ENC), snap(min(y1 - CNT_ACT_ENC, t.ncont_top))
                    else:
                        cy0, cy1 = snap(max(y0 + CNT_ACT_ENC, t.pcont_bot)), snap(y1 - CNT_ACT_ENC)
                    ys = self._col_positions(cy0, cy1)
                    if not ys:
                        raise CellError(f"{self.s.name}: no room for a contact at {row}{i}")
                    for y in ys:
                        self._cont(lo, netn, xc, y, ACTIV)
                    self._rect(lo, M1, netn, xc - CW / 2, ys[0] - CW / 2 - M1_END,
                               xc + CW / 2, ys[-1] + CW / 2 + M1_END)

    def _wire(self, lo, wire: Wire):
        if wire.net not in self.nets:
            raise CellError(f"{self.s.name}: wire on unknown net {wire.net}")
        layer = {"Metal1": M1, "Metal2": M2, "Metal3": M3, "Metal4": M4}[wire.layer]
        w = wire.width or (M1_W if layer is M1 else M2_W)   # Metal3: 0.21 like Metal2
        pts = []
        for p in wire.points:
            pts.append(self.resolve(p, pts[-1] if pts else None))
        h = w / 2
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
                raise CellError(f"{self.s.name}: wire {wire.net} segment not Manhattan {x0,y0}->{x1,y1}")
            self._rect(lo, layer, wire.net, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)
        if len(pts) == 1:
            x0, y0 = pts[0]
            self._rect(lo, layer, wire.net, x0 - h, y0 - h, x0 + h, y0 + h)
        for k in wire.vias:
            x, y = pts[k]
            self.via1(lo, wire.net, x, y, wire.land)
        for k in wire.vias2:
            x, y = pts[k]
            self.via2(lo, wire.net, x, y)
        for k in wire.vias3:
            x, y = pts[k]
            self.via3(lo, wire.net, x, y)

    def via3(self, lo, netn, x, y):
        """Via3 with a vertical Metal3 landing and a horizontal Metal4 landing."""
        vh = V1_W / 2
        lo.layout.add_shape(layer=VIA3, net=self.nets[netn], shape=geo.Rect(
            left=snap(x - vh), bottom=snap(y - vh), right=snap(x + vh), top=snap(y + vh)))
        a, b = self.t.via_land
        self._rect(lo, M3, netn, x - a / 2, y - b / 2, x + a / 2, y + b / 2)
        self._rect(lo, M4, netn, x - b / 2, y - a / 2, x + b / 2, y + a / 2)

    def via2(self, lo, netn, x, y):
        """Via2 with a horizontal Metal2 landing and a vertical Metal3 landing."""
        vh = V1_W / 2
        lo.layout.add_shape(layer=VIA2, net=self.nets[netn], shape=geo.Rect(
            left=snap(x - vh), bottom=snap(y - vh), right=snap(x + vh), top=snap(y + vh)))
        a, b = self.t.via_land
        self._rect(lo, M2, netn, x - b / 2, y - a / 2, x + b / 2, y + a / 2)
        self._rect(lo, M3, netn, x - a / 2, y - b / 2, x + a / 2, y + b / 2)

    def via1(self, lo, netn, x, y, land=None):
        """Via1 with a vertical Metal1 landing and a horizontal Metal2 landing."""
        vh = V1_W / 2
        if land:
            self._rect(lo, M1, netn, x - self.t.via_land[0] / 2, y - land / 2,
                       x + self.t.via_land[0] / 2, y + land / 2)
        lo.layout.add_shape(layer=VIA1, net=self.nets[netn], shape=geo.Rect(
            left=snap(x - vh), bottom=snap(y - vh), right=snap(x + vh), top=snap(y + vh)))
        self._rect(lo, M1, netn, x - self.t.via_land[0] / 2, y - self.t.via_land[1] / 2, x + self.t.via_land[0] / 2, y + self.t.via_land[1] / 2)
        self._rect(lo, M2, netn, x - self.t.via_land[1] / 2, y - self.t.via_land[0] / 2, x + self.t.via_land[1] / 2, y + self.t.via_land[0] / 2)

    # ---- export -------------------------------------------------------------------
    def to_klayout(self, ly=None):
        """Export to a klayout.db Layout; add what PDKMaster does not write:
        the prBoundary and the pin shapes and texts (Metal1 8/2 + 8/25)."""
        import klayout.db as kdb
        ly = export2db(self.cell.layout, pya_layout=ly, gds_layers=gds_layers,
                       textgds_layers=textgds_layers, cell_name=self.s.name, merge=True)
        kc = ly.cell(self.s.name)
        dbu = ly.dbu
        def box(x0, y0, x1, y1):
            return kdb.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu))
        kc.shapes(ly.layer(189, 0)).insert(box(*self.prb))
        pin_m1, txt_m1 = ly.layer(8, 2), ly.layer(8, 25)
        for port, pin in self.s.pins.items():
            k, j = pin[0], pin[1]
            lnum = 10 if len(pin) > 2 and pin[2] == "Metal2" else 8
            x, y = snap(k * self.t.m2p), snap(j * self.t.m1p)
            bx = box(x - self.t.via_land[0] / 2, y - self.t.via_land[1] / 2, x + self.t.via_land[0] / 2, y + self.t.via_land[1] / 2)
            kc.shapes(ly.layer(lnum, 0)).insert(bx)
            kc.shapes(ly.layer(lnum, 2)).insert(bx)
            kc.shapes(ly.layer(lnum, 25)).insert(kdb.Text(port, kdb.Trans(round(x / dbu), round(y / dbu))))
        H, W = self.t.H, self.W
        for port, y in (("VSS", 0.0), ("VDD", H)):
            hr = self.t.rail_w / 2
            kc.shapes(pin_m1).insert(box(0, y - hr, W, y + hr))
            kc.shapes(txt_m1).insert(kdb.Text(port, kdb.Trans(round(W / 2 / dbu), round(y / dbu))))
        # merge each layer so the cell is one flat set of polygons
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.datatype in (0,) and info.layer not in (63,):
                reg = kdb.Region(kc.shapes(li))
                reg.merge()
                kc.shapes(li).clear()
                kc.shapes(li).insert(reg)
        return ly, kc
