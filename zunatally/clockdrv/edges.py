"""Clock and data edge times of one bench run, per AE cycle.

Thresholds (clockdrv.edge_frac = f, of VDD): a clock's evaluate or precharge edge
"starts" when it has left its old rail by f, and is "at" its 50 % point. A data
net "evaluated" when it crossed 50 % away from its precharge value, and "is
precharged" when it last came within f of its precharge rail in that cycle.
"""
from dataclasses import dataclass

from . import tree


@dataclass
class ClockEdges:
    eval_start: float
    eval_mid: float
    pre_start: float
    pre_mid: float


def measured_cycles(run):
    """Cycle indices that are measured (cycle 0 is the warm-up)."""
    return list(range(1, len(run.t_cycle)))


def window(run, c):
    t0 = run.t_cycle[c]
    return t0, t0 + run.cfg.period


def clock_net(k, stages):
    return "ole" if k == stages + 1 else f"clk{k}"


def clock_edges(run, net, rising_eval, c):
    """Edges of a clock in cycle c; None when an edge is missing."""
    w, vdd, f = run.waves, run.vdd, run.cfg.edge_frac
    t0, t1 = window(run, c)
    lo, hi = f * vdd, (1 - f) * vdd
    es = w.first(net, lo if rising_eval else hi, rising_eval, t0, t1)
    em = w.first(net, 0.5 * vdd, rising_eval, t0, t1)
    if es is None or em is None:
        return None
    ps = w.first(net, hi if rising_eval else lo, not rising_eval, em, t1)
    pm = w.first(net, 0.5 * vdd, not rising_eval, em, t1)
    if ps is None or pm is None:
        return None
    return ClockEdges(es, em, ps, pm)


def stage_clock(run, k, c):
    """Edges of the clock stage k sees (its CLKk, or the ideal fixed clock)."""
    net = f"clk{k}" if run.timing == "staggered" else ("ckf" if tree.polarity(k) == "n" else "ckfn")
    return clock_edges(run, net, tree.polarity(k) == "n", c)


def net_evaluated(run, net, pre, c, t_from=None):
    """Time the net crossed 50 % away from its precharge value pre (0/1) in cycle c, or None."""
    t0, t1 = window(run, c)
    return run.waves.first(net, 0.5 * run.vdd, pre == 0, t_from or t0, t1)


def net_precharged(run, net, pre, t_from, c):
    """Last time in [t_from, end of cycle c) the net came within f of its precharge rail."""
    _, t1 = window(run, c)
    f, vdd = run.cfg.edge_frac, run.vdd
    level = (1 - f) * vdd if pre == 1 else f * vdd
    return run.waves.last(net, level, pre == 1, t_from, t1)


def net_settled(run, net, value, t_from, t_to):
    """Last time in [t_from, t_to) a static net came within f of the rail of `value`."""
    f, vdd = run.cfg.edge_frac, run.vdd
    level = (1 - f) * vdd if value == 1 else f * vdd
    return run.waves.last(net, level, value == 1, t_from, t_to)
