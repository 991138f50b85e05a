"""The netlist a cell is struck on, its drain nodes, and a copy without keeper.

Sources, in this order:
  extracted  the cell's extracted netlist from zunatally.pex (klayout-pex,
             build/pex/<tool>_<mode>/<cell>.spice), used when the extractor runs;
  schematic  cells/<cell>/<cell>.cdl otherwise (the report says which);
  kit        the kit's sg13g2_stdcell.spice (baseline cells only).
Extracted netlists name internal nets by number (\\$8); their devices are
matched to the schematic's (type, width, connections; ports fixed by name) so
that every net and device gets its schematic name: nodes in the table and the
keeper devices (MK*) are schematic names in every source. In an extracted
netlist a strike goes on the drain terminal of a device of the struck type
(the diffusion's own sub-node, before the wiring resistance).
"""
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parents[2]
RAILS = ("VDD", "VSS")
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
KEEPER_PREFIX = "MK"
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str        # schematic name (MN0, MK1, ...)
    kind: str        # "n" | "p"
    d: str           # schematic net names
    g: str
    s: str
    w: float         # m
    line: int        # index into Dut.body
    d_node: str = "" # node tokens in the body (sub-nodes in an extracted netlist)
    s_node: str = ""


@dataclass
class Dut:
    cell: str                  # library or kit cell name
    variant: str               # "" or e.g. "no keeper"
    source: str                # extracted | schematic | kit
    path: Path
    ports: list                # subckt port order
    body: list                 # element lines between .subckt and .ends
    devices: list = field(default_factory=list)

    @property
    def label(self):
        return self.cell + (f" ({self.variant})" if self.variant else "")

    def drain_nets(self, inputs=()):
        """{net: set of 'n'/'p'} for every net that is the drain (or source) of a
        device, except rails and input ports (an input is the driving cell's
        output node: struck there, against the bench's ideal source, it cannot upset)."""
        out = {}
        for dv in self.devices:
            for net in (dv.d, dv.s):
                if net in RAILS or net in inputs:
                    continue
                out.setdefault(net, set()).add(dv.kind)
        return out

    def strike_node(self, net, kind):
        for dv in self.devices:
            for n, node in ((dv.d, dv.d_node), (dv.s, dv.s_node)):
                if n == net and dv.kind == kind:
                    return node
        raise NetlistError(f"{self.path}: no {kind}-drain on net {net}")

    def keepers(self):
        return [dv for dv in self.devices if dv.name.upper().startswith(KEEPER_PREFIX)]


def spice_num(tok):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", tok.lower())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def _join(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def read_subckt(path, name):
    """(ports, element lines) of `.subckt name` in a SPICE/CDL file; comments dropped."""
    lines = _join(Path(path).read_text())
    start = next((k for k, l in enumerate(lines)
                  if l.split()[:2] and l.split()[0].lower() == ".subckt" and l.split()[1] == name), None)
    if start is None:
        raise NetlistError(f"{path}: no .subckt {name}")
    ports = [t for t in lines[start].split()[2:] if "=" not in t]
    body = []
    for l in lines[start + 1:]:
        s = l.strip()
        if not s or s[0] == "*":
            continue
        if s.split()[0].lower() == ".ends":
            return ports, body
        if s[0] in "mM":                     # CDL: the kit's MOS models are subcircuits in ngspice
            s = "X" + s
        body.append(s)
    raise NetlistError(f"{path}: .subckt {name} has no .ends")


def _base(node):
    return node.split(".")[0]


def _parse_devices(body, path):
    devs = []
    for k, l in enumerate(body):
        t = l.split()
        if not t or t[0][0] not in "xX":
            continue
        model = next((x for x in t[1:] if x in MODELS), None)
        if model is None:
            continue
        i = t.index(model)
        if i < 5:
            raise NetlistError(f"{path}: device line without 4 terminals: {l[:60]}")
        w = next((spice_num(x.split("=", 1)[1]) for x in t[i + 1:] if x.lower().startswith("w=")), None)
        if w is None:
            raise NetlistError(f"{path}: device without w=: {l[:60]}")
        d, g, s = t[1], t[2], t[3]
        devs.append(Device(t[0][1:] if t[0][:2].upper() == "XM" else t[0], MODELS[model],
                           _base(d), _base(g), _base(s), w, k, d, s))
    return devs


def schematic(cell):
    p = ROOT / "cells" / cell / f"{cell}.cdl"
    if not p.is_file():
        raise NetlistError(f"{p}: schematic of {cell} not found")
    ports, body = read_subckt(p, cell)
    return Dut(cell, "", "schematic", p, ports, body, _parse_devices(body, p))


def kit_cell(cell):
    p = kit.stdcell("spice", "sg13g2_stdcell.spice")
    ports, body = read_subckt(p, cell)
    devs = _parse_devices(body, p)
    for dv in devs:                          # kit names are XN0/XP0: drop the X as for CDL
        dv.name = dv.name[1:] if dv.name[:1] in "xX" else dv.name
    return Dut(cell, "", "kit", p, ports, body, devs)


# ---- extracted netlist: match devices to the schematic --------------------------------------
def match(sch, ext, fixed, origin):
    """Bijection schematic net -> extracted base net and device -> device, by
    backtracking over devices (type, width within 1 nm, gate and the unordered
    drain/source pair). fixed: nets known on both sides by name (ports, rails)."""
    if len(sch) != len(ext):
        raise NetlistError(f"{origin}: {len(ext)} devices, schematic has {len(sch)}")
    order, known, rest = [], set(fixed), list(sch)
    while rest:
        best = max(rest, key=lambda d: sum(n in known for n in (d.g, d.d, d.s)))
        rest.remove(best)
        order.append(best)
        known |= {best.g, best.d, best.s}
    fwd, rev = {n: n for n in fixed}, {n: n for n in fixed}
    used, devmap = set(), {}

    def bind(pairs):
        added = []
        for a, b in pairs:
            if a in fwd or b in rev:
                if fwd.get(a) != b or rev.get(b) != a:
                    for x, y in added:
                        del fwd[x], rev[y]
                    return None
            else:
                fwd[a], rev[b] = b, a
                added.append((a, b))
        return added

    def bt(i):
        if i == len(order):
            return True
        sd = order[i]
        for j, ed in enumerate(ext):
            if j in used or ed.kind != sd.kind or abs(ed.w - sd.w) > 1e-9:
                continue
            for d, s in ((ed.d, ed.s), (ed.s, ed.d)):
                added = bind([(sd.g, ed.g), (sd.d, d), (sd.s, s)])
                if added is None:
                    continue
                used.add(j)
                devmap[sd.name] = (j, d == ed.d)
                if bt(i + 1):
                    return True
                used.discard(j)
                del devmap[sd.name]
                for x, y in added:
                    del fwd[x], rev[y]
        return False

    if not bt(0):
        raise NetlistError(f"{origin}: devices do not match the schematic")
    return rev, devmap


def extracted(cell, path, sch):
    ports, body = read_subckt(path, cell)
    missing = sorted(set(sch.ports) ^ set(ports))
    if missing:
        raise NetlistError(f"{path}: ports {ports} differ from the schematic's {sch.ports}")
    ext = _parse_devices(body, path)
    rev, devmap = match(sch.devices, ext, set(sch.ports), path)
    ren = {b: a for b, a in rev.items() if b != a}

    def rename(tok):
        b = _base(tok)
        return ren[b] + tok[len(b):] if b in ren else tok

    new_body = []
    for l in body:
        t = l.split()
        if t and t[0][0] in "xXcCrR":
            n_nodes = 2 if t[0][0] in "cCrR" else len(t) - 1
            if t[0][0] in "xX":
                n_nodes = next((i for i, x in enumerate(t) if x in MODELS), len(t)) - 1
            t = [t[0]] + [rename(x) for x in t[1:1 + n_nodes]] + t[1 + n_nodes:]
            l = " ".join(t)
        new_body.append(l)
    devs = []
    for sd in sch.devices:
        j, same = devmap[sd.name]
        ed = ext[j]
        dn, sn = (ed.d_node, ed.s_node) if same else (ed.s_node, ed.d_node)
        devs.append(Device(sd.name, sd.kind, sd.d, sd.g, sd.s, sd.w, ed.line, rename(dn), rename(sn)))
    return Dut(cell, "", "extracted", Path(path), ports, new_body, devs)


def for_cell(cell, extracted_path=None):
    """The DUT of a library cell: extracted when a netlist is given, else the schematic."""
    sch = schematic(cell)
    if extracted_path is None:
        return sch
    return extracted(cell, extracted_path, sch)


def without_keeper(dut):
    """A copy of the DUT with its keeper devices (MK*) removed."""
    ks = dut.keepers()
    if not ks:
        raise NetlistError(f"{dut.path}: {dut.cell} has no keeper device ({KEEPER_PREFIX}*)")
    drop = {dv.line for dv in ks}
    keep = [k for k in range(len(dut.body)) if k not in drop]
    newidx = {old: new for new, old in enumerate(keep)}
    devs = [replace(dv, line=newidx[dv.line]) for dv in dut.devices if dv.line not in drop]
    return replace(dut, variant="no keeper", body=[dut.body[k] for k in keep], devices=devs)


def dynamic_nodes(dut):
    """Nets held by the keeper: drains of keeper devices that are also drains of
    non-keeper devices (the keeper's own stack nodes excluded)."""
    kn = {n for dv in dut.keepers() for n in (dv.d, dv.s)} - set(RAILS)
    other = {n for dv in dut.devices if dv not in dut.keepers() for n in (dv.d, dv.s)}
    return sorted(kn & other)


def merge_resistors(dut):
    """A copy of an extracted DUT with its wiring resistors shorted (each group of
    sub-nodes joined by resistors becomes one node, named after its net) and
    parallel capacitors summed. Capacitances are all kept. See rules
    radiation.qcrit_pex_resistors for why and the measured effect."""
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            parent[x] = parent.get(parent[x], parent[x])
            x = parent[x]
        return x

    def union(a, b):
        ra, rb = find(a), find(b)
        if ra != rb:
            # keep the plainest name (the net itself when it is a node) as representative
            keep, drop = sorted((ra, rb), key=lambda n: (n.count("."), len(n), n))
            parent[drop] = keep

    for l in dut.body:
        t = l.split()
        if t and t[0][0] in "rR":
            union(t[1], t[2])
    caps, body = {}, []
    for l in dut.body:
        t = l.split()
        if not t:
            continue
        if t[0][0] in "rR":
            continue
        if t[0][0] in "cC" and len(t) >= 4:
            a, b = sorted((find(t[1]), find(t[2])))
            if a != b:
                caps[(a, b)] = caps.get((a, b), 0.0) + spice_num(t[3])
            continue
        if t[0][0] in "xX":
            n = next((i for i, x in enumerate(t) if x in MODELS), len(t))
            t = [t[0]] + [find(x) for x in t[1:n]] + t[n:]
        body.append(" ".join(t))
    devs_at = {}
    for k, l in enumerate(body):
        devs_at[l.split()[0]] = k
    body += [f"CM_{i} {a} {b} {v:.6g}" for i, ((a, b), v) in enumerate(sorted(caps.items()))]
    old_names = {k: l.split()[0] for k, l in enumerate(dut.body)}
    devs = [replace(dv, line=devs_at[old_names[dv.line]], d_node=find(dv.d_node), s_node=find(dv.s_node))
            for dv in dut.devices]
    return replace(dut, body=body, devices=devs, source=dut.source)
