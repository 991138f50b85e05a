"""Driver: python -m zunatally.sizing [-j N] [--alphas 0.6:4.0:0.1] [--wn 0.5,0.3]
    [--pairs n:p,...] [--corners typ,slow] [--report reports/sizing.md] [--png reports/sizing.png]

Runs the sweep, measures the kit values for eq. (7), writes build/sizing/sweep.csv,
build/sizing/sizing.png, the report and its small figure, and prints the
optimum table. Exit 1 when a buildable variant fails in simulation (a
variant that does not build is a result, not an error)."""
import argparse
import csv
import sys
import time
from pathlib import Path

from .. import rules
from . import analytic, optimum, plot, report, sweep, variants

ROOT = Path(__file__).resolve().parent.parent.parent
FIELDS = ["pair", "wn", "wp", "alpha", "corner", "built", "ok", "reason", "d_n", "d_p", "delay",
          "e_supply", "e_clock", "energy", "pdp"]


def _csv(rows, path):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, FIELDS, extrasaction="ignore")
        w.writeheader()
        w.writerows(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Wp/Wn sizing sweep of the NORA gates")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--alphas", default="0.6:4.0:0.1")
    ap.add_argument("--wn", default=None, help="base widths (um), default sizing.sweep_wn")
    ap.add_argument("--pairs", default=None, help="ncell:pcell,... (first is the one proposed from)")
    ap.add_argument("--corners", default=None, help="default: every corner of the rule table")
    ap.add_argument("--out", default=None, help="run folder (default build/sizing)")
    ap.add_argument("--report", default=str(ROOT / "reports" / "sizing.md"))
    ap.add_argument("--png", default=str(ROOT / "reports" / "sizing.png"))
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        r = rules.load()
        alphas = sweep.parse_alphas(a.alphas)
        widths = sweep.sweep_widths(r, a.wn)
        pairs = sweep.parse_pairs(a.pairs)
        corners = sweep.corners_of(r, a.corners)
        for p in pairs:
            sweep.chain.library.get(p[0]), sweep.chain.library.get(p[1])
    except (rules.RuleError, sweep.SweepError, sweep.chain.library.UnknownCell) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = Path(a.out or variants.out_dir())
    out.mkdir(parents=True, exist_ok=True)
    beta = r["equiv.fanout"]
    print(f"sizing sweep: {len(alphas)} alphas x Wn {widths} x {len(pairs)} pairs, corners {corners}, -j {a.jobs}",
          flush=True)
    rows, nets = sweep.run(alphas, widths, pairs, corners, a.jobs, out, lambda s: print(s, flush=True))
    _csv(rows, out / "sweep.csv")
    pnames = [f"{p[0]}:{p[1]}" for p in pairs]
    try:
        devs, src = sweep.device_values(r, corners, pairs, nets, out)
    except (sweep.SweepError, sweep.devices.DeviceError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    plot.figure(rows, pnames, widths, corners, devs, beta, out / "sizing.png", dpi=130)
    prop_pair = optimum.proposal(optimum.table(rows, pnames, widths, corners), pnames, widths, corners[0])[1]
    plot.figure(rows, [report.main_pair(rows, pnames, prop_pair)], widths, corners, devs, beta, a.png,
                dpi=60, size_per=(5.5, 5.2))
    cmd = "python -m zunatally.sizing " + " ".join(argv if argv is not None else sys.argv[1:])
    text, prop = report.render(rows, pnames, widths, corners, devs, src, beta, cmd.strip(), r["sizing.alpha"],
                               r["sizing.nora_wn"], r["template.pmos_active"][1] - r["template.pmos_active"][0],
                               Path(a.png).name, time.time() - t0)
    Path(a.report).write_text(text)
    opt = optimum.table(rows, pnames, widths, corners)
    print(f"\n{'pair':<24} {'Wn':>5} {'corner':<6} {'points':>6} {'opt(grid)':>9} {'parabola':>8} "
          f"{'eq7 line1':>9} {'eq7 printed':>11}  paper")
    for (p, w, c), o in opt.items():
        an = [analytic.optimum(f, devs[c], beta) for f in ("line1", "printed")]
        if o is None:
            print(f"{p:<24} {w:5.2f} {c:<6} {0:>6} {'-':>9} {'-':>8} {an[0]:9.2f} {an[1]:11.2f}  1.2-1.3")
        else:
            fit = "-" if o["alpha_fit"] is None else f"{o['alpha_fit']:.2f}"
            grid = f"{o['alpha_grid']:.2f}" + ("" if o["interior"] else "e")
            print(f"{p:<24} {w:5.2f} {c:<6} {o['n']:>6} {grid:>9} {fit:>8} {an[0]:9.2f} {an[1]:11.2f}  1.2-1.3")
    print(f"proposed alpha: {prop if prop is not None else 'none'} (rule table: {r['sizing.alpha']})")
    print(f"wrote {a.report}, {a.png}, {out / 'sizing.png'}, {out / 'sweep.csv'} ({time.time() - t0:.0f} s)")
    fails = [x for x in rows if x["built"] is not False and not x["ok"]]
    return 1 if fails else 0
