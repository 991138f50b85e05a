"""Read what the characteriser needs from the kit's own Liberty, at run time
(never copied): the header thresholds, the NLDM index values and, for the
validation, a kit cell's tables and pin capacitances.

A small Liberty parser: groups `name (args) { ... }`, simple attributes
`key : value ;` and complex attributes `key (args) ;`.
"""
import re
from dataclasses import dataclass, field
from functools import lru_cache

from .. import kit

TYP_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        hits = self.find(kind, name)
        if not hits:
            raise KeyError(f"no {kind}({name or ''}) in {self.kind}({','.join(self.args)})")
        return hits[0]


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def _tokens(text):
    text = text.replace("\\\n", " ")
    pos = 0
    out = []
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise ValueError(f"Liberty: cannot parse near {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1):
            continue
        if m.group(2):
            out.append(("s", m.group(2)[1:-1]))
        elif m.group(3):
            out.append(("p", m.group(3)))
        elif m.group(4):
            out.append(("w", m.group(4)))
    return out


def parse(text):
    toks = _tokens(text)
    i = 0

    def group_body(g):
        nonlocal i
        while i < len(toks) and toks[i] != ("p", "}"):
            name = toks[i][1]
            i += 1
            if toks[i] == ("p", ":"):
                i += 1
                val = toks[i][1]
                i += 1
                while toks[i] not in (("p", ";"), ("p", "}")):
                    val += " " + toks[i][1]     # unquoted multi-token value
                    i += 1
                if toks[i] == ("p", ";"):
                    i += 1
                g.attrs[name] = val
            elif toks[i] == ("p", "("):
                i += 1
                args = []
                while toks[i] != ("p", ")"):
                    if toks[i] != ("p", ","):
                        args.append(toks[i][1])
                    i += 1
                i += 1
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    sub = Group(name, args)
                    group_body(sub)
                    i += 1          # '}'
                    g.groups.append(sub)
                else:
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1
                    g.attrs.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty: unexpected {toks[i]!r} after {name!r}")

    top = Group("root", [])
    group_body(top)
    return top


def floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    """(index_1, index_2, rows) of an NLDM table group."""
    i1 = floats(g.attrs["index_1"][0][0])
    i2 = floats(g.attrs["index_2"][0][0]) if "index_2" in g.attrs else []
    rows = [floats(r) for r in g.attrs["values"][0]]
    return i1, i2, rows


@lru_cache(None)
def _text(name=TYP_LIB):
    p = kit.stdcell("lib", name)
    if not p.is_file():
        raise kit.KitError(f"{p}: kit Liberty not found")
    return p.read_text()


@lru_cache(None)
def header(name=TYP_LIB):
    """Library-level simple attributes (before the first cell) and the templates."""
    text = _text(name)
    cut = text.index("  cell (")
    lib = parse(text[:cut] + "}")
    return lib.one("library")


@lru_cache(None)
def cell(name, lib=TYP_LIB):
    text = _text(lib)
    m = re.search(r"^\s*cell \(" + re.escape(name) + r"\) \{", text, re.M)
    if not m:
        raise KeyError(f"{kit.stdcell('lib', lib)}: no cell {name}")
    depth, j = 0, m.end() - 1
    while True:
        c = text[j]
        depth += c == "{"
        depth -= c == "}"
        j += 1
        if depth == 0:
            break
    return parse(text[m.start():j]).one("cell")


def thresholds(lib=TYP_LIB):
    """Measurement thresholds (fractions of VDD) from the kit header."""
    h = header(lib).attrs
    f = lambda k: float(h[k]) / 100.0
    out = {"in_rise": f("input_threshold_pct_rise"), "in_fall": f("input_threshold_pct_fall"),
           "out_rise": f("output_threshold_pct_rise"), "out_fall": f("output_threshold_pct_fall"),
           "slew_lo_rise": f("slew_lower_threshold_pct_rise"), "slew_hi_rise": f("slew_upper_threshold_pct_rise"),
           "slew_lo_fall": f("slew_lower_threshold_pct_fall"), "slew_hi_fall": f("slew_upper_threshold_pct_fall"),
           "derate": float(h["slew_derate_from_library"])}
    return out


def delay_index(kit_cell=None, lib=TYP_LIB):
    """(index_1 slews ns, index_2 loads pF): the kit cell's own table indices when
    the cell has an equal kit cell, else the kit's delay template."""
    if kit_cell:
        c = cell(kit_cell, lib)
        for pin in c.find("pin"):
            for t in pin.find("timing"):
                for g in t.groups:
                    if g.kind == "cell_rise":
                        i1, i2, _ = table(g)
                        return i1, i2
    tpl = header(lib).one("lu_table_template", "TIMING_DELAY_7x7ds1")
    return floats(tpl.attrs["index_1"][0][0]), floats(tpl.attrs["index_2"][0][0])
