"""Driver of the equivalence bench.
usage: python -m zunatally.equiv [-j N] [--corners typ,slow] [--report PATH] [cell ...]

Builds each cell's GDS, extracts it (zunatally.pex, cached), runs its bench at
every corner (one ngspice session per cell and corner), prints a table and
writes the report. Exit 1 when any cell fails."""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import library, pex, rules, runs
from ..build import cell_gds  # noqa: F401  (benches import it from here)
from . import bench, report

ROOT = Path(__file__).resolve().parent.parent.parent
REPORT = ROOT / "reports" / "extracted.md"


def out_dir():
    """The bench's run folder (build/equiv unless ZT_RUN_ROOT, zunatally.runs)."""
    return runs.folder("equiv")


def load_netlist(r, tool=None, mode=None):
    name = r["equiv.load_cell"]
    return pex.extract(cell_gds(name), name, tool=tool, mode=mode)


def check_netlist(spec, netlist, corners, r, load, run_dir, subckt=None):
    """The bench on one netlist at every corner: list of bench.Result."""
    return [bench.run(spec, c, r, netlist, load, Path(run_dir) / c, subckt) for c in corners]


def _cell_job(name, corners, load, tool, mode):
    r = rules.load()
    try:
        spec = library.get(name)
        net = pex.extract(cell_gds(name), name, tool=tool, mode=mode)
        return check_netlist(spec, net, corners, r, load, out_dir() / name)
    except Exception as e:      # one broken cell (any error) must not hide the others: it is a FAIL row
        msg = str(e).splitlines()[0] if str(e) else type(e).__name__
        return [bench.Result(name, c, "-", 0, 0, False, None, f"error: {msg}") for c in corners]


def kinds_of():
    return {n: make().kind for n, make in library.specs().items()}


def corners_of(r, arg=None):
    cs = arg.split(",") if arg else r["equiv.corners"]
    for c in cs:
        if c not in r["corners"]:
            raise rules.RuleError(f"rules/sg13g2_rh.yaml: corner '{c}' not in 'corners' "
                                  f"(known: {', '.join(r['corners'])})")
    return cs


def run_all(names=None, corners=None, jobs=1, progress=print, tool=None, mode=None):
    r = rules.load()
    corners = corners_of(r, corners)
    names = names or library.names()
    load = load_netlist(r, tool, mode)
    results, total, k = {}, len(names), 0
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_cell_job, n, corners, load, tool, mode): n for n in names}
        for f in as_completed(futs):
            k += 1
            res = f.result()
            results[futs[f]] = res
            for x in res:
                progress(f"[{k}/{total}] {x.cell:<14} {x.corner:<5} {x.test:<4} {x.vectors:>4} vectors "
                         f"{'pass' if x.ok else 'FAIL'}  {x.detail}")
    ordered = [x for n in names for x in results[n]]
    return ordered, corners, r


def describe(r, corners, tool=None, mode=None):
    t, m = pex.primary(r)
    tool, mode = tool or t, mode or m
    ex = {"kpex": f"klayout-pex 2.5D, mode {mode}", "magic": f"Magic, mode {mode}"}.get(tool, tool)
    cs = "; ".join(f"{c} ({r['corners'][c]['model']}, {r['corners'][c]['vdd']} V, {r['corners'][c]['temp']} C)"
                   for c in corners)
    return ex, cs


def main(argv=None):
    ap = argparse.ArgumentParser(description="post-extraction equivalence bench")
    ap.add_argument("-j", type=int, default=1)
    ap.add_argument("--corners", default=None, help="comma list of rule-table corners (default: equiv.corners)")
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--pex", default=None, metavar="TOOL:MODE",
                    help="extractor other than the rule table's (e.g. magic:CC); writes no report")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        for n in a.cells:
            library.get(n)
        tool, mode = a.pex.split(":") if a.pex else (None, None)
        if a.pex and tool not in pex.TOOLS:
            raise pex.PexError(f"--pex {a.pex}: tool not one of {', '.join(pex.TOOLS)}")
        t0 = time.time()
        res, corners, r = run_all(a.cells or None, a.corners, a.j, tool=tool, mode=mode)
    except (rules.RuleError, library.UnknownCell, pex.PexError, bench.BenchError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    kinds = kinds_of()
    ex, cs = describe(r, corners, tool, mode)
    text = report.render(res, kinds, ex, cs)
    print()
    print("\n".join(l for l in text.splitlines() if l.startswith("|")))
    print(f"\nwall time {time.time() - t0:.1f} s with -j {a.j}")
    if a.report and not a.cells and not a.pex and not a.corners:
        Path(a.report).write_text(text)
        print(f"wrote {a.report}")
    return 0 if all(x.ok for x in res) else 1


if __name__ == "__main__":
    sys.exit(main())
