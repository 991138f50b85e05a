"""The sweep: every (alpha, Wn, pair) variant built, checked, extracted and
simulated at every corner. Returns plain rows (dicts) for report and plot."""
import time
from pathlib import Path
from concurrent.futures import ProcessPoolExecutor, as_completed

from .. import rules
from . import chain, devices, variants


class SweepError(Exception):
    pass


def parse_alphas(text):
    """'0.6:4.0:0.1' (start:stop:step, inclusive) or '1.0,1.3,2.0'."""
    try:
        if ":" in text:
            a, b, s = (float(x) for x in text.split(":"))
            if s <= 0 or b < a:
                raise ValueError
            return [round(a + k * s, 4) for k in range(int(round((b - a) / s)) + 1)]
        out = [float(x) for x in text.split(",")]
    except ValueError:
        raise SweepError(f"--alphas: bad value '{text}' (start:stop:step or a,b,c)")
    if any(a <= 0 for a in out):
        raise SweepError(f"--alphas: values must be > 0: '{text}'")
    return out


def sweep_widths(r, arg=None):
    if arg:
        try:
            ws = [float(x) for x in arg.split(",")]
        except ValueError:
            raise SweepError(f"--wn: bad value '{arg}'")
    else:
        try:
            ws = r["sizing.sweep_wn"]
        except KeyError:
            raise SweepError("rules/sg13g2_rh.yaml: missing key 'sizing.sweep_wn'")
        ws = ws if isinstance(ws, list) else [ws]
    if not ws or not all(isinstance(w, (int, float)) and w > 0 for w in ws):
        raise SweepError(f"rules/sg13g2_rh.yaml: bad value for 'sizing.sweep_wn': {ws!r}")
    return [float(w) for w in ws]


def corners_of(r, arg=None):
    cs = arg.split(",") if arg else list(r["sizing.corners"])
    for c in cs:
        if c not in r["corners"]:
            raise SweepError(f"rules/sg13g2_rh.yaml: corner '{c}' not in 'corners' (known: {', '.join(r['corners'])})")
    return cs


def parse_pairs(arg):
    if not arg:
        return list(chain.PAIRS)
    out = []
    for p in arg.split(","):
        if p.count(":") != 1:
            raise SweepError(f"--pairs: '{p}' is not ncell:pcell")
        out.append(tuple(p.split(":")))
    return out


def _job(alpha, wn, pairs, corners, out):
    r = rules.load()
    t0 = time.time()
    try:
        v = variants.make(wn, alpha, pairs, out)
    except Exception as e:      # no verdict on these cells: an error row, never "not buildable"
        msg = (str(e).splitlines() or [type(e).__name__])[0]
        return ([dict(pair=f"{p[0]}:{p[1]}", wn=wn, alpha=alpha, wp=variants.wp_of(wn, alpha), corner=c,
                      built=None, ok=False, reason=f"bench error: {msg}") for p in pairs for c in corners],
                {}, time.time() - t0)
    rows, nets = [], {}
    for pair in pairs:
        base = dict(pair=f"{pair[0]}:{pair[1]}", wn=wn, alpha=alpha, wp=v.wp)
        if not (v.ok(pair) and all(c in v.netlists for c in pair)):
            rows += [dict(base, corner=c, built=False, ok=False, reason=v.reason(pair)) for c in corners]
            continue
        nets[tuple(pair)] = {c: v.netlists[c] for c in pair}
        for c in corners:
            cc = r["corners"][c]
            text = chain.deck(pair[0], pair[1], v.netlists, cc, r["equiv.step"], r["equiv.slew"], r["equiv.fanout"])
            p = chain.simulate(text, v.dir / f"sim_{pair[0]}" / c, cc["vdd"], r["equiv.swing_tol"])
            row = dict(base, corner=c, built=True, ok=p.ok, reason=p.note)
            if p.ok:
                row.update(d_n=p.d_n, d_p=p.d_p, delay=p.delay, e_supply=p.e_supply, e_clock=p.e_clock,
                           energy=p.energy, pdp=p.pdp)
            rows.append(row)
    return rows, nets, time.time() - t0


def run(alphas, widths, pairs, corners, jobs=1, out=None, progress=print):
    out = Path(out or variants.out_dir())
    # alpha-major order: the first jobs of each Wn check its n-type cells, later ones find them cached
    jobs_list = [(a, w) for a in alphas for w in widths]
    rows, nets = [], {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_job, a, w, pairs, corners, out): (a, w) for a, w in jobs_list}
        for k, f in enumerate(as_completed(futs), 1):
            a, w = futs[f]
            res, net, dt = f.result()
            rows += res
            for p, n in net.items():
                nets[(a, w, p)] = n
            progress(f"[{k}/{len(jobs_list)}] Wn {w:.2f} alpha {a:.2f} ({dt:5.1f} s)")
            for pr in dict.fromkeys(x["pair"] for x in res):
                xs = [x for x in res if x["pair"] == pr]
                if xs[0]["built"] is None:
                    msg = xs[0]["reason"]
                elif not xs[0]["built"]:
                    msg = f"not buildable: {xs[0]['reason']}"
                else:
                    msg = "  ".join(f"{x['corner']} delay {x['delay'] * 1e12:6.1f} ps PDP {x['pdp'] * 1e24:6.3f} fJ.ns"
                                    if x["ok"] else f"{x['corner']} FAIL {x['reason']}" for x in xs)
                progress(f"      {pr:<24} {msg}")
    rows.sort(key=lambda x: (x["pair"], x["wn"], x["corner"], x["alpha"]))
    return rows, nets


def device_values(r, corners, pairs, nets, out=None):
    """Kit values per corner for eq. (7). The output devices (for Cj) are those
    of the first pair with a buildable variant, at the variant closest to the
    rule table's alpha (widest Wn on a tie)."""
    for pair in pairs:
        have = [(a, w) for (a, w, p) in nets if p == tuple(pair)]
        if have:
            break
    else:
        raise SweepError("no buildable variant of any pair: no device geometry for eq. (7)")
    a, w = min(have, key=lambda aw: (abs(aw[0] - r["sizing.alpha"]), -aw[1]))
    net = nets[(a, w, tuple(pair))]
    lib = chain.library
    gn = devices.output_device(net[pair[0]], chain._out_port(lib.get(pair[0])), r["library.nmos"], w)
    gp = devices.output_device(net[pair[1]], chain._out_port(lib.get(pair[1])), r["library.pmos"],
                               variants.wp_of(w, a))
    vals = {c: devices.measure(r["corners"][c], r["template.gate_length"], gn, gp,
                               Path(out or variants.out_dir()) / "devices" / c) for c in corners}
    return vals, dict(pair=f"{pair[0]}:{pair[1]}", alpha=a, wn=w, geom_n=gn, geom_p=gp)
