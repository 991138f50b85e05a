"""Liberty boolean functions: parse, evaluate, find the timing arcs and the
leakage states of a cell from its CellSpec.function.

Grammar: ! (prefix) and ' (postfix) not; & * or juxtaposition and; ^ xor;
| + or; parentheses; constants 0 and 1.
"""
import itertools
import re
from dataclasses import dataclass

_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*^|+()])")


class LogicError(Exception):
    pass


def _tokens(expr):
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            raise LogicError(f"bad Liberty function {expr!r} at {expr[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
    return out


def parse(expr):
    """-> (fn(values: dict) -> bool, sorted variable names)."""
    toks = _tokens(expr)
    pos = 0
    names = set()

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take() if peek() is not None else None
        if t == "!":
            a = atom()
            f = lambda v, a=a: not a(v)
        elif t == "(":
            f = orx()
            if take() != ")":
                raise LogicError(f"unbalanced parentheses in {expr!r}")
        elif t in ("0", "1"):
            f = (lambda v: True) if t == "1" else (lambda v: False)
        elif t and re.match(r"[A-Za-z_]", t):
            names.add(t)
            f = lambda v, t=t: bool(v[t])
        else:
            raise LogicError(f"bad Liberty function {expr!r} near {t!r}")
        while peek() == "'":
            take()
            f = lambda v, f=f: not f(v)
        return f

    def andx():
        f = atom()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("!", "(", "0", "1")
                                                              or re.match(r"[A-Za-z_]", peek()))):
            if peek() in ("&", "*"):
                take()
            g = atom()
            f = lambda v, f=f, g=g: f(v) and g(v)
        return f

    def xorx():
        f = andx()
        while peek() == "^":
            take()
            g = andx()
            f = lambda v, f=f, g=g: f(v) != g(v)
        return f

    def orx():
        f = xorx()
        while peek() in ("|", "+"):
            take()
            g = xorx()
            f = lambda v, f=f, g=g: f(v) or g(v)
        return f

    fn = orx()
    if pos != len(toks):
        raise LogicError(f"bad Liberty function {expr!r}: trailing {toks[pos:]}")
    return fn, sorted(names)


@dataclass(frozen=True)
class Arc:
    related: str          # switching input
    output: str
    sense: str            # positive_unate | negative_unate
    side: tuple           # ((pin, 0/1), ...) the other inputs, holding the output sensitive
    when: str             # Liberty condition for the side inputs ("" when the arc is unique)


def when_expr(side):
    return "&".join(p if v else f"!{p}" for p, v in side)


def arcs(spec):
    """Timing arcs of a combinational cell. For every input the side assignments
    (other inputs) are tried in order (all 0 first); the one that makes the most
    outputs follow the input is taken first, then more until every (output,
    sense) the function has is covered. Arcs that share an assignment are
    measured on one instance (zunatally/char/delay.py)."""
    inputs = [p for p, d in spec.ports.items() if d == "input"]
    fns = {}
    for o, expr in spec.function.items():
        fn, names = parse(expr)
        unknown = set(names) - set(inputs)
        if unknown:
            raise LogicError(f"{spec.name}: function of {o} uses {sorted(unknown)}, not inputs")
        fns[o] = fn
    out = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        cover = []          # (side, {output: sense})
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, vals))
            v = dict(side)
            got = {}
            for o, fn in fns.items():
                lo, hi = fn({**v, pin: 0}), fn({**v, pin: 1})
                if lo != hi:
                    got[o] = "positive_unate" if hi else "negative_unate"
            if got:
                cover.append((side, got))
        needed = {(o, s) for _, got in cover for o, s in got.items()}
        senses = {}
        for o, s in needed:
            senses.setdefault(o, set()).add(s)
        chosen = []
        while needed:
            side, got = max(cover, key=lambda c: len(needed & set(c[1].items())))
            new = sorted(needed & set(got.items()))
            chosen += [(side, o, s) for o, s in new]
            needed -= set(new)
        for o in fns:
            for s in ("positive_unate", "negative_unate"):
                for side, o2, s2 in chosen:
                    if o2 == o and s2 == s:
                        binate = len(senses[o]) == 2
                        out.append(Arc(pin, o, s, side, when_expr(side) if binate and side else ""))
    return out


def states(spec):
    """Leakage states: every assignment of the inputs, as ((pin, value), ...)."""
    inputs = [p for p, d in spec.ports.items() if d == "input"]
    return [tuple(zip(inputs, vals)) for vals in itertools.product((0, 1), repeat=len(inputs))]
