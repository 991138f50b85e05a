"""Input sequences of the equivalence bench, derived from the cell's kind and
its Verilog model. A sequence is a list of steps; each step is one input vector
(tuple of 0/1 in input order) that holds for one bench step, outputs sampled
at its end.

- comb:          every input combination once, in counting order, then the first again.
- dyn_n / dyn_p: for every data combination, a precharge step then an evaluate
                 step. Which clock level precharges is read from the model: the
                 level at which no output depends on the data inputs.
- latch / seq:   a walk that changes one input bit per step (no races between
                 clock and data) and takes every single-bit step from every
                 reached (outputs, input vector) node once, so every state
                 transition the outputs can show is exercised; found by
                 querying the model step by step (greedy, then shortest path
                 over the transitions learned so far to the nearest untaken one).
- tie / fill / spare: no sequence (DC test, see bench.py).
"""
from collections import deque

DC_KINDS = ("tie", "fill", "spare")
COMB_KINDS = ("comb",)
DYN_KINDS = ("dyn_n", "dyn_p")
SEQ_KINDS = ("latch", "seq")


class StimulusError(Exception):
    pass


def all_combos(n):
    return [tuple(int(b) for b in f"{k:0{n}b}") for k in range(2 ** n)] if n else [()]


def comb(model):
    s = all_combos(len(model.inputs))
    return s + s[:1] if len(s) > 1 else s     # back to the start: every output also sees its other edge


def precharge_level(model, clock):
    ci = model.inputs.index(clock)
    data_n = len(model.inputs) - 1
    const = {}
    for lvl in (0, 1):
        vecs = [d[:ci] + (lvl,) + d[ci:] for d in all_combos(data_n)]
        outs = model.run(vecs)
        const[lvl] = len(set(outs)) == 1 and "x" not in outs[0] and "z" not in outs[0]
    if const[0] == const[1]:
        raise StimulusError(f"cells/{model.spec.name}/{model.spec.name}.v: cannot tell the precharge level of "
                            f"clock '{clock}' (outputs data-independent at clk=0: {const[0]}, at clk=1: {const[1]})")
    return 0 if const[0] else 1


def dynamic(model, clock):
    if clock not in model.inputs:
        raise StimulusError(f"{model.spec.name}: clock '{clock}' is not an input port")
    ci = model.inputs.index(clock)
    pre = precharge_level(model, clock)
    seq = []
    for d in all_combos(len(model.inputs) - 1):
        seq.append(d[:ci] + (pre,) + d[ci:])
        seq.append(d[:ci] + (1 - pre,) + d[ci:])
    return seq


def _flip(v, i):
    return v[:i] + (1 - v[i],) + v[i + 1:]


def sequential(model, max_steps=None):
    """Walk over nodes (outputs, input vector), one input bit flipped per step,
    until every flip of every reached node has been taken once. The input
    vector is part of the node because an edge-triggered cell reacts to the
    change, not to the level."""
    n = len(model.inputs)
    if n == 0:
        raise StimulusError(f"{model.spec.name}: sequential cell without inputs")
    max_steps = max_steps or 64 * n * 2 ** n
    seq = [tuple([0] * n)]
    state = model.run(seq)[-1]
    seen = {}                  # (state, vector, next vector) -> next state, learned
    while len(seq) < max_steps:
        cur = seq[-1]
        todo = [i for i in range(n) if (state, cur, _flip(cur, i)) not in seen]
        if todo:
            nxt = [_flip(cur, todo[0])]
        else:
            nxt = _path_to_uncovered(state, cur, n, seen)
            if nxt is None:
                break
        for v in nxt:
            u = seq[-1]
            seq.append(v)
            new = model.run(seq)[-1]
            seen[(state, u, v)] = new
            state = new
    if len(seq) >= max_steps:
        raise StimulusError(f"{model.spec.name}: transition walk did not close within {max_steps} steps")
    states = {s for s, _, _ in seen}
    return seq, len(seen), len(states)


def _path_to_uncovered(state, cur, n, seen):
    """Shortest list of vectors over learned transitions from (state, cur) to a
    node with an untaken single-bit step; that step included."""
    start = (state, cur)
    prev = {start: None}
    q = deque([start])
    while q:
        node = q.popleft()
        s, u = node
        for i in range(n):
            v = _flip(u, i)
            if (s, u, v) not in seen:
                path = [v]
                while prev[node] is not None:
                    node, step = prev[node]
                    path.append(step)
                return path[::-1]
            nxt = (seen[(s, u, v)], v)
            if nxt not in prev:
                prev[nxt] = (node, v)
                q.append(nxt)
    return None


def for_cell(spec, model):
    """(steps, note) for the cell's kind."""
    if spec.kind in COMB_KINDS and spec.clock is None:
        s = comb(model)
        return s, f"all {len(set(s))} input combinations"
    if spec.kind in DYN_KINDS:
        if not spec.clock:
            raise StimulusError(f"{spec.name}: kind {spec.kind} needs CellSpec.clock")
        s = dynamic(model, spec.clock)
        return s, f"precharge/evaluate over all {len(s) // 2} data combinations"
    if spec.kind in SEQ_KINDS or spec.clock:
        s, pairs, states = sequential(model)
        return s, f"walk over {pairs} transitions, {states} output states"
    raise StimulusError(f"{spec.name}: kind '{spec.kind}' has no stimulus rule (known: "
                        f"{', '.join(COMB_KINDS + DYN_KINDS + SEQ_KINDS + DC_KINDS)})")
