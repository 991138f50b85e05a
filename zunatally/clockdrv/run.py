"""Driver of the clock-driver benches (`make clockdrv`).

usage: python -m zunatally.clockdrv [--corners typ,slow] [--netlist extracted|schematic]
                                    [--no-report] [--early k=cell ...]

Writes the block's structural Verilog and SPICE netlists (netlist/), then per corner
runs the staggered bench (per-stage proof, delays) and the fixed-timing bench
(short-circuit comparison), prints tables and writes reports/clockdrv.md. Exit 1
when the per-stage proof or the functional check fails at any corner.
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import rules
from . import bench, config, delays, driver, netlists, proof, report, shortcircuit

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
REPORT = ROOT / "reports" / "clockdrv.md"
NETLIST_DIR = HERE / "netlist"


def block_files(cfg):
    """(path, text) of the committed block netlists; the SPICE one in schematic port order."""
    cells = {c for _, c, _ in driver.instances(cfg.stages, cfg.chain, None, cfg.ole_slow)}
    (bench.out_dir() / "netlist").mkdir(parents=True, exist_ok=True)
    ports, _ = netlists.load(cells, "schematic", bench.out_dir() / "netlist")
    name = driver.name(cfg.stages)
    return [(NETLIST_DIR / f"{name}.v", driver.verilog(cfg.stages, cfg.chain, None, cfg.ole_slow)),
            (NETLIST_DIR / f"{name}.sp", driver.spice(cfg.stages, cfg.chain, ports, None, None, cfg.ole_slow))]


def block_cells(cfg):
    """Library cells of the bench: the NORA tree, its register and the clock driver."""
    cells = {g.cell for g in bench.tree.build(cfg.n)[0]} | {bench.REG_CELL}
    return cells | {c for _, c, _ in driver.instances(cfg.stages, cfg.chain, None, cfg.ole_slow)}


def staggered(cfg, corner, early=None, tag=None, source=None):
    """One staggered run and its proof: (run, Proof)."""
    r = bench.run(cfg, corner, "staggered", early=early, tag=tag, source=source)
    return r, proof.prove(r)


def corner_job(cfg, corner, source, log):
    t = time.time()
    r, p = staggered(cfg, corner, source=source)
    log(f"[{corner}] staggered run + proof {'PASS' if p.ok else 'FAIL'} ({time.time() - t:.0f} s)")
    t2 = time.time()
    f = bench.run(cfg, corner, "fixed", fixed_times=shortcircuit.fixed_times(r), source=source)
    fprobs = proof.carries_before_precharge(f)
    log(f"[{corner}] fixed-timing run ({time.time() - t2:.0f} s)")
    return {"proof": p, "delays": delays.measure(r), "sc_stag": shortcircuit.measure(r),
            "sc_fixed": shortcircuit.measure(f), "fixed_problems": fprobs,
            "wall": time.time() - t}


def print_proof(p):
    for s in p.stages:
        m = "-" if s.margin is None else f"{s.margin * 1e12:7.0f} ps"
        print(f"  stage {s.stage} {s.kind:<16} margin {m}  {'ok' if s.ok else 'FAIL'}  {s.net} "
              f"{'; '.join(s.problems[:2])}")
    for x in p.problems[:5]:
        print(f"  functional: {x}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners")
    ap.add_argument("--netlist")
    ap.add_argument("--no-report", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        cfg = config.load(rules.load())
        corners = a.corners.split(",") if a.corners else cfg.corners
        for c in corners:
            if c not in cfg.corner_table:
                raise config.ConfigError(f"{config.RULES}: corner '{c}' not in 'corners'")
        source = a.netlist or cfg.netlist
        if source not in netlists.SOURCES:
            raise config.ConfigError(f"--netlist {source}: not one of {', '.join(netlists.SOURCES)}")
    except (rules.RuleError, config.ConfigError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    NETLIST_DIR.mkdir(exist_ok=True)
    for path, text in block_files(cfg):
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
        print(f"[netlist] {path.relative_to(ROOT)}")
    cells = block_cells(cfg)
    t = time.time()
    bench.out_dir().mkdir(parents=True, exist_ok=True)
    netlists.load(cells, source, bench.out_dir(), cfg.pex_mode)       # extract once, before the parallel runs
    print(f"[netlists] {len(cells)} cells, {source} ({time.time() - t:.0f} s)")
    results, walls = {}, {"netlists": time.time() - t}
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        futs = {c: ex.submit(corner_job, cfg, c, source, lambda s: print(s, flush=True)) for c in corners}
        for c in corners:
            results[c] = futs[c].result()
            walls[f"{c} (staggered + fixed runs)"] = results[c]["wall"]
    ok = True
    for c in corners:
        p = results[c]["proof"]
        print(f"{c}: per-stage proof {'PASS' if p.ok else 'FAIL'}")
        print_proof(p)
        ok &= p.ok
    walls["total"] = time.time() - t0
    if not a.no_report:
        REPORT.parent.mkdir(exist_ok=True)
        REPORT.write_text(report.render(cfg, results, walls, source))
        print(f"wrote {REPORT.relative_to(ROOT)}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
