"""Per-stage proof (use case 3): in every measured AE cycle, each NORA stage's
precharge clock edge arrives after that stage's inputs have precharged.

Stage k >= 2: its inputs are outputs of stage k-1. For every input that evaluated
in the cycle (left its precharge value), t_in = the last time it came within
edge_frac*VDD of its precharge rail; margin = (start of CLKk's precharge edge,
when CLKk has left its evaluate rail by edge_frac*VDD) - max t_in. An input that
evaluated but never came back fails the stage. A stage none of whose inputs
evaluated in any measured cycle fails too: its proof would be empty.
Stage 1: its inputs are the register outputs, which do not precharge; its row
proves instead that CLK1's evaluate edge starts after every register output that
changed in the cycle has settled (margin = start of CLK1 evaluate - settle time).

Functional check: every tree net that the logic says evaluates does evaluate;
each final carry holds its value (within edge_frac of the rail) at OLE's evaluate
edge (falling, 50 %), and the output latch it feeds still holds it when OLE's
precharge edge starts.
"""
from dataclasses import dataclass, field

from . import edges, tree


@dataclass
class StageMargin:
    stage: int
    kind: str                 # "precharge" or "setup (stage 1)"
    margin: float = None      # s, worst over the measured cycles
    cycle: int = None
    net: str = ""             # the input that set the worst margin
    problems: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.problems and self.margin is not None and self.margin >= 0


@dataclass
class Proof:
    corner: str
    stages: list
    problems: list            # functional problems (not tied to one stage)
    ole_slack: float = None   # s, worst over cycles: OLE evaluate (50 %) - last final carry evaluated (50 %)

    @property
    def ok(self):
        return not self.problems and all(s.ok for s in self.stages)


def _inputs(gates, k):
    return sorted({net for g in gates if g.stage == k for net in g.inputs.values()})


def _values(run, c):
    return tree.evaluate(run.gates, tree.primary(run.cfg.n, *run.vecs[c]))


def _worse(sm, margin, c, net):
    if sm.margin is None or margin < sm.margin:
        sm.margin, sm.cycle, sm.net = margin, c, net


def stage1(run):
    sm = StageMargin(1, "setup (stage 1)")
    ins = _inputs(run.gates, 1)
    for c in edges.measured_cycles(run):
        ck = edges.stage_clock(run, 1, c)
        if ck is None:
            sm.problems.append(f"cycle {c}: no evaluate/precharge edge on the stage-1 clock")
            continue
        now, before = _values(run, c), _values(run, c - 1)
        t0, _ = edges.window(run, c)
        for net in ins:
            if now[net] == before[net]:
                continue
            t = edges.net_settled(run, net, now[net], t0 - run.cfg.period / 2, ck.eval_start + run.cfg.period / 4)
            if t is None:
                sm.problems.append(f"cycle {c}: register output {net} never reached {now[net]}")
                continue
            _worse(sm, ck.eval_start - t, c, net)
    if sm.margin is None and not sm.problems:
        sm.problems.append("no register output changed in any measured cycle")
    return sm


def stage_k(run, k):
    sm = StageMargin(k, "precharge")
    pre = tree.precharge_value(k - 1)
    ins = _inputs(run.gates, k)
    for c in edges.measured_cycles(run):
        ck, prev = edges.stage_clock(run, k, c), edges.stage_clock(run, k - 1, c)
        if ck is None or prev is None:
            sm.problems.append(f"cycle {c}: missing clock edges at stage {k} or {k - 1}")
            continue
        val = _values(run, c)
        for net in ins:
            if val[net] == pre:
                continue
            te = edges.net_evaluated(run, net, pre, c)
            if te is None:
                sm.problems.append(f"cycle {c}: {net} should evaluate to {val[net]} but did not")
                continue
            tp = edges.net_precharged(run, net, pre, te, c)
            if tp is None:
                sm.problems.append(f"cycle {c}: {net} never precharged back to {pre}")
                continue
            _worse(sm, ck.pre_start - tp, c, net)
    if sm.margin is None and not sm.problems:
        sm.problems.append("no input evaluated in any measured cycle: nothing proven")
    return sm


def functional(run):
    """Final carries at OLE's evaluate edge (falling, 50 %) and in the output latches
    just before OLE's precharge edge starts."""
    probs, slack = [], None
    S, vdd, f = run.cfg.stages, run.vdd, run.cfg.edge_frac
    pre = tree.precharge_value(S)
    for c in edges.measured_cycles(run):
        ole = edges.clock_edges(run, "ole", False, c)
        if ole is None:
            probs.append(f"cycle {c}: no OLE edges")
            continue
        val = _values(run, c)
        for net in run.outputs.values():
            want = val[net]
            for what, node, t in (("at OLE", net, ole.eval_mid), ("latched", f"cap_{net}", ole.pre_start)):
                v = run.waves.at(node, t)
                if abs(v - want * vdd) > f * vdd:
                    probs.append(f"cycle {c}: final carry {net} {what} = {v:.2f} V, logic says {want}")
            if want != pre:
                te = edges.net_evaluated(run, net, pre, c)
                if te is not None:
                    s = ole.eval_mid - te
                    slack = s if slack is None else min(slack, s)
    return probs, slack


def carries_before_precharge(run):
    """Fixed timing: every final carry holds its logic value when the common clock's
    precharge edge starts (the carries were computed inside the evaluate phase)."""
    probs, vdd, f = [], run.vdd, run.cfg.edge_frac
    for c in edges.measured_cycles(run):
        ck = edges.stage_clock(run, run.cfg.stages, c)
        if ck is None:
            probs.append(f"cycle {c}: no clock edges")
            continue
        val = _values(run, c)
        for net in run.outputs.values():
            v = run.waves.at(net, ck.pre_start)
            if abs(v - val[net] * vdd) > f * vdd:
                probs.append(f"cycle {c}: final carry {net} = {v:.2f} V at the precharge edge, logic says {val[net]}")
    return probs


def prove(run):
    stages = [stage1(run)] + [stage_k(run, k) for k in range(2, run.cfg.stages + 1)]
    probs, slack = functional(run)
    return Proof(run.corner, stages, probs, slack)
