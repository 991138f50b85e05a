"""One ngspice session of the clock driver feeding the NORA carry tree.

The deck (decks/bench.sp.tmpl) holds: AE and the register data (PWL), an input
register of D-latches clocked by AE, the clock-driver block (driver.py), the carry
tree of tree.py with every stage on its own VDD/VSS sources, and loads on the final
carries. Timing 'staggered' clocks stage k from the driver's CLKk; 'fixed' clocks
every n-type stage from one ideal CK and every p-type stage from its complement
(times given by the caller). AE starts high (register transparent, so the DC
operating point is defined), falls, and rises at t_c = (c + 1) * period for c = 0..cycles-1;
the register data for cycle c move a quarter period before t_c.
"""
import shutil
import string
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice, runs
from . import driver, netlists, tree
from .waves import Waves

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
REG_CELL = driver.LATCH      # the input register is built from the same latch as the driver's


class BenchError(Exception):
    pass


def out_dir():
    """The benches' run folder (build/clockdrv unless ZT_RUN_ROOT, zunatally.runs)."""
    return runs.folder("clockdrv")


def vectors(n, cycles):
    """Register data per cycle: (a, b, cin). V1 = all propagate with cin=1 (every
    node of the tree leaves its precharge value, every carry is 1); V2 = all
    propagate with cin=0 and a, b swapped (every register output and every carry
    toggles). Cycle 0 is V1 (warm-up), then V2, V1, ..."""
    ones = (1 << n) - 1
    v1, v2 = (ones, 0, 1), (0, ones, 0)
    return [v1 if c % 2 == 0 else v2 for c in range(cycles)]


@dataclass
class Run:
    corner: str
    timing: str
    cfg: object
    vdd: float
    gates: list
    outputs: dict
    vecs: list
    t_cycle: list          # AE rising time of each cycle
    waves: Waves
    run_dir: Path
    early: dict


def _pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def _step_pwl(levels, times, slew, vdd):
    """PWL holding levels[0] and moving to levels[k] at times[k] (k >= 1)."""
    pts, cur = [(0.0, levels[0] * vdd)], levels[0]
    for lv, t in zip(levels[1:], times[1:]):
        if lv != cur:
            pts += [(t, cur * vdd), (t + slew, lv * vdd)]
            cur = lv
    return _pwl(pts)


def _inst(name, cell, ports, nets):
    miss = [p for p in ports if p not in nets]
    if miss:
        raise BenchError(f"{cell}: netlist ports {miss} not connected in instance {name}")
    return f"X{name} {' '.join(nets[p] for p in ports)} {cell}"


def clock_of(stage, timing):
    if timing == "staggered":
        return f"clk{stage}"
    return "ckf" if tree.polarity(stage) == "n" else "ckfn"


def run(cfg, corner, timing="staggered", fixed_times=None, early=None, tag=None, source=None):
    """fixed_times: per cycle (t_rise_start, t_fall_start) of the ideal CK (timing 'fixed')."""
    if corner not in cfg.corner_table:
        raise BenchError(f"rules/sg13g2_rh.yaml: corner '{corner}' not in 'corners'")
    if timing not in ("staggered", "fixed"):
        raise BenchError(f"timing '{timing}' is not staggered or fixed")
    if timing == "fixed" and (not fixed_times or len(fixed_times) != cfg.cycles):
        raise BenchError("fixed timing needs one (rise, fall) time pair per cycle")
    cc = cfg.corner_table[corner]
    vdd, T, S, n = float(cc["vdd"]), cfg.period, cfg.stages, cfg.n
    source = source or cfg.netlist
    run_dir = out_dir() / (tag or f"{corner}_{timing}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    gates, outputs = tree.build(n)
    early = early or {}
    cells = ({g.cell for g in gates} | {REG_CELL}
             | {c for _, c, _ in driver.instances(S, cfg.chain, early, cfg.ole_slow)})
    ports, incs = netlists.load(cells, source, run_dir, cfg.pex_mode)

    t_cycle = [(c + 1) * T for c in range(cfg.cycles)]
    tstop = t_cycle[-1] + T
    ae = [(0.0, vdd), (T / 2, vdd), (T / 2 + cfg.slew, 0.0)]
    for t in t_cycle:
        ae += [(t, 0.0), (t + cfg.slew, vdd), (t + T / 2, vdd), (t + T / 2 + cfg.slew, 0.0)]
    vecs = vectors(n, cfg.cycles)
    pis = tree.primary(n, *vecs[0])
    data, reg = [], []
    for x in pis:
        lv = [tree.primary(n, *v)[x] for v in vecs]
        data.append(f"VD_{x} d_{x} 0 PWL({_step_pwl(lv, [t - T / 4 for t in t_cycle], cfg.slew, vdd)})")
        reg.append(_inst(f"R_{x}", REG_CELL, ports[REG_CELL],
                         {"D": f"d_{x}", "CK": "ae", "Q": x, "VDD": "vddc", "VSS": "0"}))
    sup = []
    for k in range(1, S + 1):
        sup += [f"VDD{k} vdd{k} 0 DC {vdd}", f"VSS{k} vss{k} 0 DC 0"]
    sub = driver.spice(S, cfg.chain, ports, early, subckt="zt_clkdrv_bench", ole_slow=cfg.ole_slow)
    dconn = ["ae", "vddc"] + [f"clk{k}" for k in range(1, S + 1)] + ["ole", "vddc", "0", "zt_clkdrv_bench"]
    fixed = ""
    if timing == "fixed":
        sl = cfg.fixed_slew
        ck, ckn = [(0.0, 0.0)], [(0.0, vdd)]
        for tr, tf in fixed_times:
            ck += [(tr, 0.0), (tr + sl, vdd), (tf, vdd), (tf + sl, 0.0)]
            ckn += [(tr, vdd), (tr + sl, 0.0), (tf, 0.0), (tf + sl, vdd)]
        fixed = (f"* fixed (single-phase) timing: one ideal CK for the n-type stages, its complement for the p-type\n"
                 f"VCKF ckf 0 PWL({_pwl(ck)})\nVCKFN ckfn 0 PWL({_pwl(ckn)})")
    tr_lines = []
    for g in gates:
        clk_port = "CK" if tree.polarity(g.stage) == "n" else "CKN"
        nets = dict(g.inputs, Y=g.out, VDD=f"vdd{g.stage}", VSS=f"vss{g.stage}")
        nets[clk_port] = clock_of(g.stage, timing)
        tr_lines.append(_inst(g.name, g.cell, ports[g.cell], nets))
    # output latches, closed by OLE falling: what the driver hands on is what they hold
    loads = [_inst(f"O_{net}", REG_CELL, ports[REG_CELL], {"D": net, "CK": "ole", "Q": f"cap_{net}",
                                                           "VDD": "vddc", "VSS": "0"})
             for net in outputs.values()]
    vec_names = ([f"v(clk{k})" for k in range(1, S + 1)] + ["v(ole)", "v(ae)", "v(xdrv.en)", "v(xdrv.pn)"]
                 + [f"v({x})" for x in pis] + [f"v({g.out})" for g in gates]
                 + [f"v(cap_{net})" for net in outputs.values()]
                 + [f"i(vdd{k})" for k in range(1, S + 1)] + [f"i(vss{k})" for k in range(1, S + 1)])
    if timing == "fixed":
        vec_names += ["v(ckf)", "v(ckfn)"]
    wave = run_dir / "wave.txt"
    text = string.Template((HERE / "decks" / "bench.sp.tmpl").read_text()).substitute(
        what=f"n={n}, {S} NORA stages, {cfg.cycles} AE cycles" + (f", early precharge {early}" if early else ""),
        corner=corner, model=cc["model"], vdd=vdd, temp=cc["temp"], timing=timing,
        source=netlists.description(source, cfg.pex_mode), includes="\n".join(incs), stage_supplies="\n".join(sup),
        ae_pwl=_pwl(ae), data_sources="\n".join(data), register="\n".join(reg), driver_subckt=sub,
        driver_conn=" ".join(dconn), fixed_clocks=fixed, tree="\n".join(tr_lines), loads="\n".join(loads),
        tstop=f"{tstop:.6g}", max_step=f"{cfg.max_step:.3g}", wave=wave.name, vectors=" ".join(vec_names))
    p = ngspice.run(run_dir, "bench.sp", text)
    if p.failure() or not wave.is_file():
        raise BenchError(p.reason("no waveform written"))
    return Run(corner, timing, cfg, vdd, gates, outputs, vecs, t_cycle, Waves(wave), run_dir, early)
