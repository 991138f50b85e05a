"""Evaluate-edge delays of the clock stages beside the NORA stage delays they track
(report only, no pass mark), from one staggered run.

For k = 2..S, in a measured cycle in which every stage has an output that evaluates:
  clock evaluate delay   CLKk evaluate 50 % - CLK(k-1) evaluate 50 %
  clock precharge delay  CLKk precharge 50 % - CLK(k-1) precharge 50 %
  NORA stage delay       arrival(k) - arrival(k-1), arrival = the latest 50 % evaluate
                         crossing among the stage's outputs
  clock lead             arrival(k-1) - CLKk evaluate 50 %: > 0 when the clock is ready
                         before the stage's data (the clock does not slow the path)
"""
from dataclasses import dataclass

from . import edges, tree


@dataclass
class StageDelay:
    stage: int
    clock_eval: float
    clock_pre: float
    nora: float
    lead: float


def arrival(run, k, c):
    pre = tree.precharge_value(k)
    val = tree.evaluate(run.gates, tree.primary(run.cfg.n, *run.vecs[c]))
    ts = [edges.net_evaluated(run, g.out, pre, c) for g in run.gates if g.stage == k and val[g.out] != pre]
    ts = [t for t in ts if t is not None]
    return max(ts) if ts else None


def measure(run):
    """-> (cycle used, [StageDelay]) from the last measured cycle where every stage evaluates."""
    S = run.cfg.stages
    for c in reversed(edges.measured_cycles(run)):
        arr = {k: arrival(run, k, c) for k in range(1, S + 1)}
        ck = {k: edges.stage_clock(run, k, c) for k in range(1, S + 1)}
        if any(v is None for v in arr.values()) or any(v is None for v in ck.values()):
            continue
        out = [StageDelay(k, ck[k].eval_mid - ck[k - 1].eval_mid, ck[k].pre_mid - ck[k - 1].pre_mid,
                          arr[k] - arr[k - 1], arr[k - 1] - ck[k].eval_mid) for k in range(2, S + 1)]
        return c, out
    return None, []
