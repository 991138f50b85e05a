"""Icarus run of the structural counter on a seeded random hit stream with
bursts, idle gaps and resets; the netlist's count must equal the behavioural
one every cycle.

usage: python -m zunatally.counter.sim [--n 8] [--cycles 6000] [--seed 1]
"""
import argparse
import random
import re
import subprocess
import sys
from pathlib import Path

from . import netlist
from .. import library, runs

ROOT = Path(__file__).resolve().parent.parent.parent


def stream(cycles, seed, reset_every=1500):
    """Stimulus words {R, HIT}: a reset first, then bursts (hit rate 0.9),
    idle gaps (rate 0) and background (0.3); a reset every ~reset_every cycles
    (0: none after the first, so a wide counter can wrap)."""
    rng = random.Random(seed)
    words, mode, left = ["10"], "bg", 0
    while len(words) < cycles:
        if left == 0:
            mode = rng.choice(["burst", "idle", "bg"])
            left = rng.randint(5, 300)
        rate = {"burst": 0.9, "idle": 0.0, "bg": 0.3}[mode]
        r = bool(reset_every) and rng.random() < 1 / reset_every
        words.append(("1" if r else "0") + ("1" if rng.random() < rate else "0"))
        left -= 1
    return words


def run(n=8, cycles=6000, seed=1, net=None, reset_every=1500, out=None):
    """Simulate `net` (default: the generated n-bit counter) on stream(cycles, seed, reset_every),
    run files in `out` (default: the run folder, build/counter unless ZT_RUN_ROOT, zunatally.runs)."""
    out = Path(out or runs.folder("counter"))
    out.mkdir(parents=True, exist_ok=True)
    if net:
        net = Path(net)
    else:
        net = out / f"counter{n}.v"
        net.write_text(netlist.counter(n))
    stim = out / f"stim_{n}_{seed}.txt"
    stim.write_text("\n".join(stream(cycles, seed, reset_every)) + "\n")
    tb = (Path(__file__).parent / "tb_counter.v").read_text()
    tb = tb.replace("@N@", str(n)).replace("@NCYC@", str(cycles)).replace("@STIM@", str(stim))
    tbf = out / f"tb_counter{n}.v"
    tbf.write_text(tb)
    models = sorted(str(ROOT / "cells" / c / f"{c}.v") for c in library.names())
    exe = out / f"tb_counter{n}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tbf), str(net), *models],
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"iverilog failed: {p.stderr.strip()[:400]}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    m = re.search(r"RESULT cycles=(\d+) hits=(\d+) resets=(\d+) errors=(\d+) final=(\d+)", p.stdout)
    if not m:
        raise RuntimeError(f"no RESULT line from vvp: {p.stdout[-400:]}")
    res = dict(zip(("cycles", "hits", "resets", "errors", "final"), map(int, m.groups())))
    res["log"] = p.stdout
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--n", type=int, default=8)
    ap.add_argument("--cycles", type=int, default=6000)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--netlist")
    a = ap.parse_args(argv)
    r = run(a.n, a.cycles, a.seed, a.netlist)
    print(r["log"].strip())
    return 0 if r["errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
