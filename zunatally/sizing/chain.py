"""The fan-out 3 NORA chain bench: one ngspice session per (variant, pair, corner).

    in0 -> P0 -> s0 -> N1 (+2 copies) -> s1 -> P2 (+2 copies) -> s2 -> 3 x N3

P0 (p-type) gives the device under test N1 a realistic input edge; N1
(n-type) drives three p-type gates (P2 and two copies), P2 drives three n-type
gates: every stage sees fan-out 3 of the next NORA stage, as in the paper
(beta = 3). All cells are the extracted netlists of one variant (same Wn and
alpha). N1 and P2 have their own supply and clock sources, so their energy is
measured alone.

Each cell switches on its first input (port order) that has a sensitising
assignment of the other inputs; the others are tied to that assignment (first
in binary order). For the carry and NAND/NOR cells this is the series input
with the other series device on: the slowest evaluate path.

Timing: phases of equiv.step; precharge, evaluate, precharge, evaluate,
precharge. Measured in the second cycle (evaluate from 3 * step): delays at
VDD/2, N1 data delay (s0 rise -> s1 fall), P2 data delay (s1 fall -> s2 rise),
energy per cycle = VDD * charge drawn from the DUT supplies over evaluate +
precharge, plus clock energy = VDD * charge the DUT clock inputs take while
their clock is high (what a clock buffer would draw from VDD for them).
"""
import itertools
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import library, ngspice, pex

# (n-type cell, p-type cell). The carry pair is the paper's critical path
# (alternating AOI/OAI stages); the others pair series with series and parallel
# with parallel evaluate networks.
PAIRS = (("zt_aoi21_n", "zt_oai21_p"), ("zt_nand2_n", "zt_nor2_p"), ("zt_nor2_n", "zt_nand2_p"))


class ChainError(Exception):
    pass


def _value(expr, env):
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(py, {"__builtins__": {}}, dict(env)))


def sensitise(spec):
    """-> (switching input, {other input: 0/1}) for a dynamic cell in evaluate.

    The switching input sits at its precharge-phase value (an n-type stage's
    inputs come from p-type outputs, low in precharge; a p-type stage's from
    n-type outputs, high in precharge) and moves to the other value; the
    output must leave its precharge value (n-type: 1 -> 0, p-type: 0 -> 1)."""
    if spec.kind not in ("dyn_n", "dyn_p"):
        raise ChainError(f"{spec.name}: kind '{spec.kind}' is not a NORA stage (dyn_n/dyn_p)")
    n = spec.kind == "dyn_n"
    (out, expr), = spec.function.items()
    clk = {spec.clock: 1 if n else 0}
    data = [p for p, d in spec.ports.items() if d == "input" and p != spec.clock]
    idle, active = (0, 1) if n else (1, 0)
    pre_out = 1 if n else 0
    for x in data:
        others = [p for p in data if p != x]
        for bits in itertools.product((0, 1), repeat=len(others)):
            env = dict(clk, **dict(zip(others, bits)))
            if (_value(expr, dict(env, **{x: idle})) == pre_out
                    and _value(expr, dict(env, **{x: active})) != pre_out):
                return x, dict(zip(others, bits))
    raise ChainError(f"{spec.name}: no input switches the output in evaluate ({expr})")


def _inst(name, cell, ports, conn):
    return f"{name} {' '.join(conn[p] for p in ports)} {cell}"


def _stage(name, spec, ports, sw, static, inp, out, vdd, clk):
    conn = {"VDD": vdd, "VSS": "0", spec.clock: clk, sw: inp, _out_port(spec): out}
    for p, b in static.items():
        conn[p] = "hi" if b else "0"
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ChainError(f"{spec.name}: extracted ports {ports} have unknown {missing}")
    return _inst(name, spec.name, ports, conn)


def _out_port(spec):
    outs = [p for p, d in spec.ports.items() if d == "output"]
    if len(outs) != 1:
        raise ChainError(f"{spec.name}: a NORA stage has one output, got {outs}")
    return outs[0]


def deck(ncell, pcell, netlists, corner, step, slew, fanout):
    """SPICE text of the chain for one corner (dict from rules 'corners')."""
    ns, ps = library.get(ncell), library.get(pcell)
    if ns.kind != "dyn_n" or ps.kind != "dyn_p":
        raise ChainError(f"pair {ncell}/{pcell}: need an n-type (dyn_n) and a p-type (dyn_p) cell")
    nsw, nst = sensitise(ns)
    psw, pst = sensitise(ps)
    nports = pex.subckt_ports(netlists[ncell], ncell)
    pports = pex.subckt_ports(netlists[pcell], pcell)
    vdd, T = corner["vdd"], step
    # CK: low (precharge) in phases 0, 2, 4, high (evaluate) in 1, 3
    ck = " ".join(f"{t:.6g} {v:.6g}" for t, v in
                  [(0, 0), (T, 0), (T + slew, vdd), (2 * T, vdd), (2 * T + slew, 0),
                   (3 * T, 0), (3 * T + slew, vdd), (4 * T, vdd), (4 * T + slew, 0)])
    ckn = " ".join(f"{t:.6g} {v:.6g}" for t, v in
                   [(0, vdd), (T, vdd), (T + slew, 0), (2 * T, 0), (2 * T + slew, vdd),
                    (3 * T, vdd), (3 * T + slew, 0), (4 * T, 0), (4 * T + slew, vdd)])
    L = [f"* NORA fan-out {fanout} chain {pcell} -> {ncell} -> {pcell} -> {ncell}",
         f".lib cornerMOSlv.lib {corner['model']}",
         f".include {Path(netlists[ncell]).resolve()}",
         f".include {Path(netlists[pcell]).resolve()}",
         f".temp {corner['temp']}",
         f"VHI hi 0 DC {vdd}", f"VLD vld 0 DC {vdd}",
         f"VN1 vn1 0 DC {vdd}", f"VP2 vp2 0 DC {vdd}",
         f"VCK ck 0 PWL({ck})", f"VCKN ckn 0 PWL({ckn})",
         f"VCKN1 ck_n1 0 PWL({ck})", f"VCKP2 ckn_p2 0 PWL({ckn})",
         # the p-type input idles high (n-type outputs precharge high) and falls at evaluate
         f"VIN in0 0 PWL({ckn})",
         _stage("XP0", ps, pports, psw, pst, "in0", "s0", "vld", "ckn")]
    L.append(_stage("XN1", ns, nports, nsw, nst, "s0", "s1", "vn1", "ck_n1"))
    L += [_stage(f"XN1L{k}", ns, nports, nsw, nst, "s0", f"z1_{k}", "vld", "ck") for k in range(1, fanout)]
    L.append(_stage("XP2", ps, pports, psw, pst, "s1", "s2", "vp2", "ckn_p2"))
    L += [_stage(f"XP2L{k}", ps, pports, psw, pst, "s1", f"z2_{k}", "vld", "ckn") for k in range(1, fanout)]
    L += [_stage(f"XN3L{k}", ns, nports, nsw, nst, "s2", f"z3_{k}", "vld", "ck") for k in range(fanout)]
    t0, t1, t2 = 3 * T, 4 * T, 5 * T         # second evaluate, its precharge, end
    h = vdd / 2
    L += [".control",
          f"tran {T / 400:.4g} {t2:.6g}",
          f"meas tran ts0 when v(s0)={h} rise=1 td={t0:.6g}",
          f"meas tran ts1 when v(s1)={h} fall=1 td={t0:.6g}",
          f"meas tran ts2 when v(s2)={h} rise=1 td={t0:.6g}",
          f"meas tran qn1 integ i(VN1) from={t0:.6g} to={t2:.6g}",
          f"meas tran qp2 integ i(VP2) from={t0:.6g} to={t2:.6g}",
          f"meas tran qckn1 integ i(VCKN1) from={t0:.6g} to={t1:.6g}",
          f"meas tran qckp2 integ i(VCKP2) from={t1:.6g} to={t2:.6g}",
          f"meas tran s1lo find v(s1) at={t1 - T / 20:.6g}",
          f"meas tran s2hi find v(s2) at={t1 - T / 20:.6g}",
          f"meas tran s1hi find v(s1) at={t0 - T / 20:.6g}",
          f"meas tran s2lo find v(s2) at={t0 - T / 20:.6g}",
          'echo "RES $&ts0 $&ts1 $&ts2 $&qn1 $&qp2 $&qckn1 $&qckp2 $&s1lo $&s2hi $&s1hi $&s2lo"',
          ".endc", ".end"]
    return "\n".join(L) + "\n"


@dataclass
class Point:
    ok: bool
    note: str = ""
    d_n: float = None        # s (N1 data delay)
    d_p: float = None        # s (P2 data delay)
    e_supply: float = None   # J per cycle, N1 + P2 supplies
    e_clock: float = None    # J per cycle, N1 + P2 clock inputs

    @property
    def delay(self):
        return self.d_n + self.d_p

    @property
    def energy(self):
        return self.e_supply + self.e_clock

    @property
    def pdp(self):
        return self.energy * self.delay


def simulate(text, run_dir, vdd, swing_tol):
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    p = ngspice.run(run_dir, "chain.sp", text)
    res = p.records()
    vals = []
    for s in (res[-1] if res else []):
        try:
            vals.append(float(s))
        except ValueError:
            vals.append(None)
    if len(vals) != 11 or any(v is None for v in vals):
        return Point(False, p.reason("measurement missing"))
    ts0, ts1, ts2, qn1, qp2, qck, qckp, s1lo, s2hi, s1hi, s2lo = vals
    lo, hi = swing_tol * vdd, (1 - swing_tol) * vdd
    bad = [f"{n}={v:.3f} V" for n, v, good in (("s1 precharged", s1hi, s1hi >= hi), ("s2 predischarged", s2lo, s2lo <= lo),
                                                ("s1 evaluated", s1lo, s1lo <= lo), ("s2 evaluated", s2hi, s2hi >= hi))
           if not good]
    if bad:
        return Point(False, "no full swing: " + ", ".join(bad))
    # supply sources deliver current out of their + node: ngspice reports it negative
    return Point(True, "", ts1 - ts0, ts2 - ts1, -vdd * (qn1 + qp2), -vdd * (qck + qckp))
