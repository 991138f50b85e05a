"""One cell at one corner: its extracted netlist in ngspice against its Verilog
model. Logic cells get a transient bench (stimuli.py); a sample passes when it
lies within equiv.swing_tol * VDD of the rail the model expects, so logic value
and full swing are one check. Cells without logic (tie, spare, fill) get a DC
test: outputs at the model's constant under load and leakage; fill draws no
supply current beyond equiv.fill_max_current. One ngspice session per call."""
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import ngspice, pex
from . import stimuli
from .model import Model

HERE = Path(__file__).resolve().parent


class BenchError(Exception):
    pass


@dataclass
class Result:
    cell: str
    corner: str
    test: str                  # "tran" or "DC"
    vectors: int               # bench steps applied (1 for DC)
    samples: int               # output samples compared with the model
    ok: bool
    swing: object              # worst output swing, fraction of VDD (None: no output)
    detail: str = ""
    fails: list = field(default_factory=list)


def ports_of(spec):
    ins = [p for p, d in spec.ports.items() if d == "input"]
    outs = [p for p, d in spec.ports.items() if d == "output"]
    return ins, outs


def _settings(r, corner):
    if corner not in r["corners"]:
        raise BenchError(f"rules/sg13g2_rh.yaml: corner '{corner}' not in 'corners'")
    c = r["corners"][corner]
    e = {k: r[f"equiv.{k}"] for k in ("fanout", "load_cell", "step", "slew", "sample_before_end", "max_timestep",
                                      "swing_tol", "tie_leak_current", "fill_max_current")}
    for k, v in e.items():
        if k != "load_cell" and not (isinstance(v, (int, float)) and v > 0):
            raise BenchError(f"rules/sg13g2_rh.yaml: bad value for 'equiv.{k}': {v!r}")
    return c, e


def _rename_subckt(src, name, new, dst):
    text = Path(src).read_text()
    text = re.sub(rf"(?im)^(\s*\.subckt\s+){re.escape(name)}(\s)", rf"\g<1>{new}\2", text)
    text = re.sub(rf"(?im)^(\s*\.ends)\s+{re.escape(name)}\s*$", r"\1", text)
    Path(dst).write_text(text)


def _node(port, ins, outs):
    if port == "VDD":
        return "vdd"
    if port == "VSS":
        return "vss"
    if port in ins:
        return f"in_{port}"
    if port in outs:
        return f"out_{port}"
    return None


def _connect(spec, netlist, subckt, ins, outs):
    """Connect by name: port order differs between extracted and hand netlists."""
    ports = pex.subckt_ports(netlist, subckt)
    missing = [p for p in ins + outs + ["VDD", "VSS"] if p not in ports]
    extra = [p for p in ports if _node(p, ins, outs) is None]
    if missing or extra:
        raise BenchError(f"{netlist}: ports of {subckt} {ports} do not match the cell's "
                         f"(missing {missing}, unknown {extra})")
    return " ".join(_node(p, ins, outs) for p in ports)


def _loads(load_net, load_cell, outs, fanout):
    lports = pex.subckt_ports(load_net, load_cell)
    lin, lout = ports_of_load(lports)
    lines = []
    for o in outs:
        for k in range(fanout):
            m = {"VDD": "vdd", "VSS": "vss", lin: f"out_{o}", lout: f"ld_{o}_{k}"}
            lines.append(f"XL_{o}_{k} {' '.join(m[p] for p in lports)} {load_cell}")
    return "\n".join(lines)


def ports_of_load(lports):
    """(input, output) of the load cell: an inverter with input A."""
    sig = [p for p in lports if p not in ("VDD", "VSS")]
    if len(sig) != 2 or "A" not in sig:
        raise BenchError(f"load cell ports {lports}: expected input A and one output")
    return "A", [p for p in sig if p != "A"][0]


def _pwl(values, t_step, slew, delay, vdd):
    pts, t_prev_v = [(0.0, values[0] * vdd)], values[0]
    for k, v in enumerate(values[1:], 1):
        if v != t_prev_v:
            t0 = k * t_step + delay
            pts += [(t0, t_prev_v * vdd), (t0 + slew, v * vdd)]
            t_prev_v = v
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def _bit(v, vdd, tol):
    if v >= (1 - tol) * vdd:
        return "1"
    if v <= tol * vdd:
        return "0"
    return "m"      # mid-rail: neither logic value within the swing tolerance


def run(spec, corner, r, dut_netlist, load_netlist, run_dir, dut_subckt=None):
    c, e = _settings(r, corner)
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    ins, outs = ports_of(spec)
    dut_subckt = dut_subckt or spec.name
    _rename_subckt(dut_netlist, dut_subckt, "zt_dut", run_dir / "dut.spice")
    conn = _connect(spec, run_dir / "dut.spice", "zt_dut", ins, outs)
    common = dict(cell=spec.name, corner=corner, model=c["model"], vdd=c["vdd"], temp=c["temp"],
                  fanout=e["fanout"], load_cell=e["load_cell"], load_netlist=Path(load_netlist).resolve(),
                  dut_netlist="dut.spice", dut_conn=conn, dut_subckt="zt_dut",
                  loads=_loads(load_netlist, e["load_cell"], outs, e["fanout"]))
    model = Model(spec, ins, outs, run_dir / "model")
    if spec.kind in stimuli.DC_KINDS:
        return _dc(spec, corner, c, e, common, model, outs, run_dir)
    return _tran(spec, corner, c, e, common, model, ins, outs, run_dir)


def _tran(spec, corner, c, e, common, model, ins, outs, run_dir):
    steps, note = stimuli.for_cell(spec, model)
    expect = model.run(steps)
    vdd, T = c["vdd"], e["step"]
    src = []
    for i, p in enumerate(ins):
        # data moves a quarter step after the clock, so a dynamic cell is already precharging
        delay = 0.0 if p == spec.clock else T / 4
        src.append(f"V_{p} in_{p} 0 PWL({_pwl([s[i] for s in steps], T, e['slew'], delay, vdd)})")
    wave = run_dir / "wave.txt"
    deck = run_dir / "bench.sp"
    deck.write_text(Template((HERE / "tran.sp.tmpl").read_text()).substitute(
        common, sources="\n".join(src), tstep=f"{e['max_timestep']:.3g}", tstop=f"{len(steps) * T:.6g}",
        wave=wave.name, vectors=" ".join(f"v(out_{o})" for o in outs)))
    p = ngspice.run(run_dir, deck.name)
    if not wave.is_file() or p.failure():
        return Result(spec.name, corner, "tran", len(steps), 0, False, None, p.reason("no waveform written"))
    t, cols = _read_wave(wave, [f"v(out_{o})" for o in outs])
    tol = e["swing_tol"]
    fails, n, hi, lo = [], 0, {o: [] for o in outs}, {o: [] for o in outs}
    for k, (vec, exp) in enumerate(zip(steps, expect)):
        ts = (k + 1) * T - e["sample_before_end"]
        for j, o in enumerate(outs):
            want = exp[j]
            if want not in "01":
                continue            # model says x/z (e.g. latch before its first write): no reference
            v = _interp(t, cols[j], ts)
            n += 1
            (hi if want == "1" else lo)[o].append(v)
            got = _bit(v, vdd, tol)
            if got != want:
                fails.append(f"step {k} {''.join(map(str, vec))}: {o}={v:.3f} V, model {want}")
    swing = _swing(hi, lo, vdd)
    detail = note if not fails else f"{len(fails)} fails, first: {fails[0]}"
    return Result(spec.name, corner, "tran", len(steps), n, not fails and n > 0, swing, detail, fails)


def _swing(hi, lo, vdd):
    worst = None
    for o in hi:
        if not hi[o] and not lo[o]:
            continue
        top = min(hi[o]) if hi[o] else vdd
        bot = max(lo[o]) if lo[o] else 0.0
        s = (top - bot) / vdd
        worst = s if worst is None else min(worst, s)
    return worst


def _read_wave(path, names):
    lines = Path(path).read_text().split("\n")
    head = lines[0].split()
    idx = [head.index(nm) for nm in names]
    t, cols = [], [[] for _ in names]
    for line in lines[1:]:
        f = line.split()
        if not f:
            continue
        t.append(float(f[0]))
        for c, i in zip(cols, idx):
            c.append(float(f[i]))
    return t, cols


def _interp(t, y, x):
    import bisect
    i = bisect.bisect_left(t, x)
    if i <= 0:
        return y[0]
    if i >= len(t):
        return y[-1]
    t0, t1 = t[i - 1], t[i]
    return y[i - 1] + (y[i] - y[i - 1]) * (x - t0) / (t1 - t0) if t1 > t0 else y[i]


def _dc(spec, corner, c, e, common, model, outs, run_dir):
    vdd, tol = c["vdd"], e["swing_tol"]
    want = model.run([()])[0] if outs else ""
    if any(w not in "01" for w in want):
        raise BenchError(f"cells/{spec.name}/{spec.name}.v: outputs {outs} not constant 0/1 ({want})")
    leaks = []
    for o, w in zip(outs, want):
        # pull toward the other rail
        leaks.append(f"I_{o} out_{o} vss DC {e['tie_leak_current']}" if w == "1"
                     else f"I_{o} vdd out_{o} DC {e['tie_leak_current']}")
    deck = run_dir / "bench.sp"
    deck.write_text(Template((HERE / "dc.sp.tmpl").read_text()).substitute(
        common, leak=e["tie_leak_current"], leaks="\n".join(leaks),
        echoes="\n".join(f'echo "RES {o} $&v(out_{o})"' for o in outs)))
    p = ngspice.run(run_dir, deck.name)
    res = dict(l.split()[1:3] for l in p.stdout.splitlines() if l.startswith("RES") and len(l.split()) >= 3)
    if "isup" not in res or p.failure():
        return Result(spec.name, corner, "DC", 1, 0, False, None, p.reason("no supply current measured"))
    fails, swing = [], None
    for o, w in zip(outs, want):
        v = float(res[o])
        s = v / vdd if w == "1" else (vdd - v) / vdd     # distance from the other rail
        swing = s if swing is None else min(swing, s)
        if _bit(v, vdd, tol) != w:
            fails.append(f"{o}={v:.3f} V, model {w}")
    isup = abs(float(res["isup"]))
    leak_total = e["tie_leak_current"] * len(outs)
    if not outs and isup > e["fill_max_current"]:
        fails.append(f"supply current {isup:.3g} A > {e['fill_max_current']:.3g} A")
    if outs:
        detail = ", ".join(f"{o}={float(res[o]):.3f} V" for o in outs) + f" under {e['fanout']} loads + {leak_total / len(outs):.0e} A each"
    else:
        detail = f"supply current {isup:.2e} A (limit {e['fill_max_current']:.0e} A)"
    if fails:
        detail = "; ".join(fails)
    return Result(spec.name, corner, "DC", 1, len(outs) or 1, not fails, swing, detail, fails)
