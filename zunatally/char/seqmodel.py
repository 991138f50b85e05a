"""The storage of a latch or flip-flop cell as Liberty states it, and what the
benches need from it: the clock pin and its active edge, the next state as a
function of the inputs and the stored value IQ, the input assignments that
set, clear or keep the state.

From CellSpec.state: {"enable": "CK", "data_in": "D"} for a latch (enable
"!CK" for an active-low one), {"clocked_on": "CK", "next_state": "..."} for a
flip-flop (clocked_on "!CK" for a falling edge). A latch without it is
derived (enable = CellSpec.clock, data_in = its one other input)."""
import itertools
from dataclasses import dataclass

from . import logic

# CellSpec.state for cells whose family module does not state it yet (taken
# from the cell's hand-written Verilog model); CellSpec.state wins.
FALLBACK = {
    "zt_tbit": {"clocked_on": "CK", "next_state": "!R&(T^IQ)"},   # always @(posedge CK) Q <= R ? 0 : Q ^ T
}


class SeqError(Exception):
    pass


@dataclass
class SeqModel:
    kind: str              # "latch" | "ff"
    clock: str             # clock pin
    active_high: bool      # latch: transparent while clock=1; ff: captures on the rising edge
    data: list             # data inputs (every input but the clock)
    next_state: str        # Liberty expression over data and IQ
    state: dict            # as written to Liberty
    output: str            # the output pin (function "IQ")

    def ns(self, values, q):
        fn, _ = logic.parse(self.next_state)
        return int(fn({**values, "IQ": q}))

    @property
    def capture_edge(self):
        """Clock edge that ends a latch's transparency / clocks a flip-flop."""
        if self.kind == "latch":
            return "fall" if self.active_high else "rise"
        return "rise" if self.active_high else "fall"

    @property
    def launch_edge(self):
        """Clock edge after which the output follows: latch opening, ff clock edge."""
        if self.kind == "latch":
            return "rise" if self.active_high else "fall"
        return self.capture_edge

    def assignments(self):
        return [dict(zip(self.data, v)) for v in itertools.product((0, 1), repeat=len(self.data))]

    def force(self, v):
        """Data assignment that makes the next state v from any stored value."""
        for a in self.assignments():
            if self.ns(a, 0) == v and self.ns(a, 1) == v:
                return a
        raise SeqError(f"no input assignment forces the state to {v} ({self.next_state})")

    def contexts(self, pin, new, phase):
        """Constraint contexts for `pin` moving to `new`: (others, q, want) where
        the value captured decides the next state: capturing the new value
        (setup) or the old one (hold) gives `want`, the other one does not.
        Contexts where Q moves (want != q) come first."""
        old = 1 - new
        out = []
        others = [p for p in self.data if p != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            o = dict(zip(others, vals))
            for q in (0, 1):
                n_new, n_old = self.ns({**o, pin: new}, q), self.ns({**o, pin: old}, q)
                want, other = (n_new, n_old) if phase == "setup" else (n_old, n_new)
                if want != other:
                    out.append((o, q, want))
        return sorted(out, key=lambda c: c[2] == c[1])


def model(spec):
    st = dict(spec.state or FALLBACK.get(spec.name, {}))
    outs = [p for p, d in spec.ports.items() if d == "output"]
    if len(outs) != 1 or spec.function.get(outs[0]) != "IQ":
        raise SeqError(f"{spec.name}: a {spec.kind} cell needs one output with function 'IQ'")
    if spec.kind == "latch":
        if not st:
            data = [p for p, d in spec.ports.items() if d == "input" and p != spec.clock]
            if not spec.clock or len(data) != 1:
                raise SeqError(f"{spec.name}: latch needs CellSpec.clock and one data input, or CellSpec.state")
            st = {"enable": spec.clock, "data_in": data[0]}
        en = st["enable"]
        clock = en.lstrip("!")
        data = [p for p, d in spec.ports.items() if d == "input" and p != clock]
        # a latch holds IQ while closed; open, it follows data_in (the next state seen at closing)
        return SeqModel("latch", clock, not en.startswith("!"), data, st["data_in"], st, outs[0])
    if spec.kind == "seq":
        if "clocked_on" not in st or "next_state" not in st:
            raise SeqError(f"{spec.name}: kind seq needs CellSpec.state = "
                           "{'clocked_on': ..., 'next_state': ...}")
        ck = st["clocked_on"]
        clock = ck.lstrip("!")
        data = [p for p, d in spec.ports.items() if d == "input" and p != clock]
        _, names = logic.parse(st["next_state"])
        unknown = set(names) - set(data) - {"IQ"}
        if unknown:
            raise SeqError(f"{spec.name}: next_state uses {sorted(unknown)}")
        return SeqModel("ff", clock, not ck.startswith("!"), data, st["next_state"], st, outs[0])
    raise SeqError(f"{spec.name}: kind {spec.kind} is not sequential")
