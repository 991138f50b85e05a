"""Parasitic extraction of a cell's layout into a SPICE netlist under build/pex/.

One module per extractor (kpex.py: klayout-pex 2.5D, the primary one; magic.py:
Magic, kept for comparison). `extract()` caches by content: a netlist is only
re-extracted when the GDS bytes, the tool, its mode or its pinned version change.
Extracted netlists never leave build/.
"""
import fcntl
import hashlib
import re
from pathlib import Path

from .. import rules, runs

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = runs.shared("pex")     # shared by every run: keyed by content, file lock, atomic writes
TOOLS = ("kpex", "magic")


class PexError(Exception):
    pass


def _tool_module(tool):
    if tool == "kpex":
        from . import kpex as m
    elif tool == "magic":
        from . import magic as m
    else:
        raise PexError(f"rules/sg13g2_rh.yaml: equiv.pex_tool '{tool}' is not one of {', '.join(TOOLS)}")
    return m


def primary(r=None):
    r = r or rules.load()
    return r["equiv.pex_tool"], r["equiv.pex_mode"]


def extract(gds, top, out_dir=None, tool=None, mode=None):
    """Extract cell `top` of `gds` into <out_dir>/<top>.spice; returns that path."""
    if tool is None or mode is None:
        t, m = primary()
        tool, mode = tool or t, mode or m
    mod = _tool_module(tool)
    out_dir = Path(out_dir or OUT / f"{tool}_{mode}")
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = Path(gds)
    if not gds.is_file():
        raise PexError(f"{gds}: GDS not found")
    key = hashlib.sha256(gds.read_bytes() + f"|{top}|{tool}|{mode}|{mod.version()}".encode()).hexdigest()
    net, stamp = out_dir / f"{top}.spice", out_dir / f"{top}.key"
    # benches running side by side share this cache: one extraction of a cell at a time
    with open(out_dir / f"{top}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if net.is_file() and stamp.is_file() and stamp.read_text() == key:
            return net
        stamp.unlink(missing_ok=True)
        # netlist and key replaced whole: a reader never sees a half-written file
        tmp_net, tmp_key = out_dir / f"{top}.spice.tmp", out_dir / f"{top}.key.tmp"
        mod.run(gds, top, out_dir / "run" / top, tmp_net, mode)
        tmp_net.replace(net)
        tmp_key.write_text(key)
        tmp_key.replace(stamp)
    return net


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.I)


def subckt_ports(netlist, name):
    """Port names of subckt `name` in `netlist` (continuation lines joined)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        m = _SUBCKT.match(line)
        if m and m.group(1) == name:
            return [t for t in m.group(2).split() if "=" not in t]
    raise PexError(f"{netlist}: no .subckt {name}")
