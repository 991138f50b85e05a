"""Energy conservation in a Liberty's internal-power tables.

An arc's rise and fall windows together are one full cycle of the output: the
supply energy over it, less the C*VDD^2 the load dissipates (the tool adds that),
is what the cell itself dissipates, so rise_power + fall_power can not be negative
at any table point. One of them alone may be (the kit has such values).
"""
import re

_CELL = re.compile(r"^\s*cell\s*\((\w+)\)", re.M)
_GROUP = re.compile(r"internal_power\s*\(\)\s*\{\s*related_pin\s*:\s*\"(\w+)\";(.*?)\n {6}\}", re.S)
_TABLE = re.compile(r"(rise_power|fall_power)\s*\(\w+\)\s*\{.*?values\s*\((.*?)\);", re.S)


def _values(body):
    return [[float(x) for x in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", body)]


def problems(text, tol=0.0):
    """['cell pin<-related [i][j]: rise + fall = x pJ', ...] for every point below -tol."""
    out = []
    starts = [(m.start(), m.group(1)) for m in _CELL.finditer(text)] + [(len(text), None)]
    for (a, cell), (b, _) in zip(starts, starts[1:]):
        body = text[a:b]
        for pin_m in re.finditer(r"^\s*pin\s*\((\w+)\)\s*\{(.*?)(?=^\s*pin\s*\(|\Z)", body, re.M | re.S):
            for g in _GROUP.finditer(pin_m.group(2)):
                t = {k: _values(v) for k, v in _TABLE.findall(g.group(2))}
                if set(t) != {"rise_power", "fall_power"}:
                    continue
                for i, (r, f) in enumerate(zip(t["rise_power"], t["fall_power"])):
                    for j, (x, y) in enumerate(zip(r, f)):
                        if x + y < -tol:
                            out.append(f"{cell} {pin_m.group(1)}<-{g.group(1)} [{i}][{j}]: "
                                       f"rise + fall = {x + y:.6f} pJ")
    return out
