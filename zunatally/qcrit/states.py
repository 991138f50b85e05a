"""The logic states a cell is struck in, from its kind and its Verilog model.

A state is a short input sequence (one vector per bench step, inputs in
CellSpec port order); the strike comes after the last vector has settled.
  comb             every input combination (one vector)
  tie / spare      the one state (no inputs)
  dyn_n / dyn_p    for every data combination: precharge vector, then evaluate
                   vector (the precharge level of the clock is read from the model);
                   the strike lands during evaluate
  latch / seq      every hold state: reached by single-bit input steps from
                   all-zero (breadth first, model queried), a node whose outputs do
                   not change when any one non-clock input flips; one state per
                   (outputs, inputs) node
  fill             no state (no devices)
Which nodes are struck in a state (n-drain at 1, p-drain at 0) is decided in
the ngspice session from the node voltage just before the strike.
"""
from collections import deque
from dataclasses import dataclass

from ..equiv import stimuli
from ..equiv.model import Model

OBSERVE = {"comb": "glitch", "tie": "glitch", "spare": "glitch", "dyn_n": "glitch", "dyn_p": "glitch",
           "latch": "flip", "seq": "flip"}


class StateError(Exception):
    pass


@dataclass
class State:
    label: str
    vectors: list        # list of tuples of 0/1, inputs in order
    expect: str = ""     # the model's outputs after the last vector ("01..."), outputs in order


def ports(spec):
    ins = [p for p, d in spec.ports.items() if d == "input"]
    outs = [p for p, d in spec.ports.items() if d == "output"]
    return ins, outs


def _label(prefix, names, vec, outs=None):
    parts = [f"{n}={v}" for n, v in zip(names, vec)]
    if outs:
        parts = outs + parts
    return " ".join([prefix] + parts) if prefix else " ".join(parts)


def for_cell(spec, workdir):
    ins, outs = ports(spec)
    kind = spec.kind
    if kind == "fill":
        return []
    if kind not in OBSERVE:
        raise StateError(f"{spec.name}: kind '{kind}' has no strike-state rule (known: {', '.join(OBSERVE)}, fill)")
    if not ins:
        consts = [spec.function.get(o, "") for o in outs]
        if not all(c in ("0", "1") for c in consts):
            raise StateError(f"{spec.name}: kind {kind} without inputs needs constant functions, got {consts}")
        return [State("static", [()], "".join(consts))]
    model = Model(spec, ins, outs, workdir)
    if kind == "comb":
        vecs = stimuli.all_combos(len(ins))
        return [State(_label("", ins, v), [v], o) for v, o in zip(vecs, model.run(vecs))]
    if kind in ("dyn_n", "dyn_p"):
        if not spec.clock or spec.clock not in ins:
            raise StateError(f"{spec.name}: kind {kind} needs its clock among the inputs")
        ci = ins.index(spec.clock)
        pre = stimuli.precharge_level(model, spec.clock)
        data = [p for p in ins if p != spec.clock]
        out = []
        for d in stimuli.all_combos(len(data)):
            v_pre = d[:ci] + (pre,) + d[ci:]
            v_ev = d[:ci] + (1 - pre,) + d[ci:]
            out.append(State(_label("eval", data, d), [v_pre, v_ev], model.run([v_pre, v_ev])[-1]))
        return out
    return hold_states(spec, model, ins, outs)


def _flip(v, i):
    return v[:i] + (1 - v[i],) + v[i + 1:]


def hold_states(spec, model, ins, outs, max_depth=8):
    clock = spec.clock
    start = (tuple([0] * len(ins)),)
    seen = {}
    q = deque([start])
    found = []
    while q:
        path = q.popleft()
        res = model.run(list(path))
        key = (res[-1], path[-1])
        if key in seen or any(c in res[-1] for c in "xz"):
            if key not in seen and len(path) < max_depth:     # undefined yet: keep walking
                for i in range(len(ins)):
                    q.append(path + (_flip(path[-1], i),))
            continue
        seen[key] = path
        data_idx = [i for i, p in enumerate(ins) if p != clock]
        if data_idx and all(model.run(list(path) + [_flip(path[-1], i)])[-1] == res[-1] for i in data_idx):
            stored = [f"{o}={b}" for o, b in zip(outs, res[-1])]
            found.append(State(_label("hold", ins, path[-1], stored), list(path), res[-1]))
        if len(path) < max_depth:
            for i in range(len(ins)):
                q.append(path + (_flip(path[-1], i),))
    if not found:
        raise StateError(f"{spec.name}: no hold state found within {max_depth} input steps")
    return sorted(found, key=lambda s: s.label)
