"""Count, from a counter netlist itself, the (pg) cells and the critical-path
depth of the carry tree, and check them against n/2 (log2 n + 2) and
log2 n + 2 (seed 000, after eq. 6).

A (pg) cell is one unit of the tree: the NORA gates (library kind dyn_n /
dyn_p) that sit at the same logic level and see the same set of counter bits
in their fan-in cone (its g gate and its p gate). The depth is the number of
NORA and sum-cell stages on the longest path from a toggle bit's Q to a toggle
bit's T; static inverters and buffers do not count as stages.

usage: python -m zunatally.counter.count NETLIST.v [N]
"""
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

from .. import library

INST = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")


def parse(path):
    insts = []
    for line in Path(path).read_text().splitlines():
        m = INST.match(line)
        if not m or m.group(1) in ("module", "wire", "input", "output"):
            continue
        insts.append((m.group(1), m.group(2), dict(PIN.findall(m.group(3)))))
    if not insts:
        raise ValueError(f"{path}: no cell instances found")
    return insts


def analyse(path):
    insts = parse(path)
    specs = {}
    for cell, _, _ in insts:
        if cell not in specs:
            specs[cell] = library.get(cell)
    driver = {}
    for cell, name, pins in insts:
        for pin, net in pins.items():
            if specs[cell].ports.get(pin) == "output":
                driver[net] = (cell, name, pins)
    kind = lambda cell: specs[cell].kind
    stage = lambda cell: kind(cell) in ("dyn_n", "dyn_p") or specs[cell].family == "arith"

    @lru_cache(None)
    def net_info(net):
        """(level, cone) of a net: stages passed and counter bits seen."""
        d = driver.get(net)
        if d is None:
            return 0, frozenset()
        cell, name, pins = d
        if kind(cell) in ("seq", "latch"):
            return 0, frozenset([net])
        if kind(cell) in ("tie",):
            return 0, frozenset()
        lv, cone = 0, frozenset()
        for pin, n in pins.items():
            if specs[cell].ports.get(pin) == "input" and pin != specs[cell].clock:
                l2, c2 = net_info(n)
                lv, cone = max(lv, l2), cone | c2
        return lv + (1 if stage(cell) else 0), cone

    units, depth = set(), 0
    for cell, name, pins in insts:
        outs = [n for p, n in pins.items() if specs[cell].ports.get(p) == "output"]
        if kind(cell) in ("dyn_n", "dyn_p"):
            lv, cone = net_info(outs[0])
            units.add((lv, cone))
        if kind(cell) == "seq":
            for p, n in pins.items():
                if p == "T":
                    depth = max(depth, net_info(n)[0])
    return len(units), depth


def main(argv=None):
    argv = argv if argv is not None else sys.argv[1:]
    if not argv:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        cells, depth = analyse(argv[0])
    except (ValueError, library.UnknownCell, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    n = int(argv[1]) if len(argv) > 1 else None
    print(f"{argv[0]}: {cells} (pg) cells, critical path {depth} stages")
    if n:
        want_c, want_d = n // 2 * (int(math.log2(n)) + 2), int(math.log2(n)) + 2
        ok = cells == want_c and depth == want_d
        print(f"n = {n}: expected {want_c} cells and {want_d} stages: {'OK' if ok else 'MISMATCH'}")
        return 0 if ok else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
