"""Circuit files (one per DUT) and the control script of one session.

Inputs are B-sources stepping between per-step levels held by DC sources
(`alter`ed per state); each strike source reads its charge from a DC source
(`alter`ed per point). The control script loops: for every state a run without
charge (node voltages before the strike decide which strikes are relevant,
outputs must not upset), then for every relevant strike a run at qcrit_max_fc
and, if that upsets, a `while` bisection down to qcrit_resolution_fc.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent


@dataclass
class Strike:
    sid: str            # "Y.n", "X0+X2.n"
    nets: tuple
    kind: str           # "n": pulls the node down (node at 1); "p": pulls it up (node at 0)
    sources: tuple      # indices of strike sources in the circuit


@dataclass
class Circuit:
    name: str           # id in RES lines (no blanks)
    dut: object         # netlist.Dut
    inputs: list
    outputs: list
    observe: str        # "glitch" | "flip"
    states: list
    strikes: list = field(default_factory=list)
    nodes: list = field(default_factory=list)      # strike source i -> (net, kind, node token)
    port_map: dict = field(default_factory=dict)   # our port name -> DUT port name (kit cells)


def make_strikes(dut, inputs, pairs=(), only=None):
    """Strikes on every drain net (per drain type) and on both nets of each
    sensitive pair at once. only: optional set of net names (or 'a+b') to keep."""
    nets = dut.drain_nets(inputs)
    nodes, strikes = [], []
    for net in sorted(nets, key=str.lower):
        for kind in sorted(nets[net]):
            nodes.append((net, kind, dut.strike_node(net, kind)))
    index = {(n, k): i for i, (n, k, _) in enumerate(nodes)}
    for i, (net, kind, _) in enumerate(nodes):
        if only is None or net in only:
            strikes.append(Strike(f"{net}.{kind}", (net,), kind, (i,)))
    for a, b in pairs:
        for kind in ("n", "p"):
            if (a, kind) in index and (b, kind) in index and (only is None or f"{a}+{b}" in only):
                strikes.append(Strike(f"{a}+{b}.{kind}", (a, b), kind, (index[(a, kind)], index[(b, kind)])))
    return nodes, strikes


def breakpoints(bench, ts, tend, n_steps):
    """PWL corners at every input edge, at the strike, along the pulse and every
    qcrit_max_step from the strike to the end. Each one makes ngspice land on it
    and restart with a small step, so edges and pulse are followed while the
    transient's own max step (qcrit_prep_max_step) stays coarse in quiet time."""
    tr, tf = bench.tau_rise, bench.tau_fall
    pts = [j * bench.step + d for j in range(1, n_steps) for d in (0.0, bench.slew)]
    pts += [ts] + [ts + tr * k for k in (0.5, 1, 2, 4)] + [ts + tf * k for k in (0.25, 0.5, 1, 2, 3, 5)]
    t = ts
    while t < tend:
        pts.append(t)
        t += bench.max_step
    pts = sorted(set(round(x, 15) for x in pts if 0 < x < tend))
    return " ".join(f"{_fmt(x)} {j % 2}" for j, x in enumerate([0.0] + pts))


def _fmt(x):
    return f"{x:.6g}"


def timing(bench, n_steps):
    ts = (n_steps - 1) * bench.step + bench.settle
    return ts, ts + bench.observe


def circuit_text(c, bench, corner, cdef, load):
    vdd = cdef["vdd"]
    k = max(len(s.vectors) for s in c.states)
    ts, tend = timing(bench, k)
    dut = c.dut
    sub = [f".subckt qdut {' '.join(dut.ports)} {' '.join(f'qc_{i}' for i in range(len(c.nodes)))}"]
    sub += dut.body
    tr, tf = bench.tau_rise, bench.tau_fall
    for i, (net, kind, node) in enumerate(c.nodes):
        a, b = (node, "0") if kind == "n" else ("0", node)
        sub.append(f"BSTK_{i} {a} {b} I = v(qc_{i})*1e-15/({_fmt(tf)}-{_fmt(tr)})*"
                   f"(exp(-max(time-{_fmt(ts)},0)/{_fmt(tf)})-exp(-max(time-{_fmt(ts)},0)/{_fmt(tr)}))")
    sub.append(".ends")
    controls = [f"VQ_{i} qc_{i} 0 DC 0" for i in range(len(c.nodes))]
    inputs = []
    for p in c.inputs:
        controls += [f"VC_{p}_{j} c_{p}_{j} 0 DC 0" for j in range(k)]
        terms = [f"v(c_{p}_0)"] + [
            f"(v(c_{p}_{j})-v(c_{p}_{j - 1}))*min(max((time-{_fmt(j * bench.step)})/{_fmt(bench.slew)},0),1)"
            for j in range(1, k)]
        inputs.append(f"BIN_{p} in_{p} 0 V = {' + '.join(terms)}")
    tops = top_nodes(c)
    conn = [tops[p] for p in dut.ports] + [f"qc_{i}" for i in range(len(c.nodes))]
    loads = [f"XL_{o}_{j} {' '.join(load['conn'](o, j))} qload" for o in c.outputs for j in range(bench.fanout)]
    values = dict(title=c.dut.label, corner=corner, model=cdef["model"], vdd=vdd, temp=cdef["temp"],
                  source=dut.source, fanout=bench.fanout, load_cell=load["cell"],
                  t_strike=_fmt(ts), breakpoints=breakpoints(bench, ts, tend, k),
                  load_subckt="\n".join(load["text"]), dut_subckt="\n".join(sub),
                  controls="\n".join(controls), inputs="\n".join(inputs),
                  dut_conn=" ".join(conn), loads="\n".join(loads))
    return Template((HERE / "circuit.cir.tmpl").read_text()).substitute(values)


def top_nodes(c):
    """DUT port -> the bench node it is connected to."""
    rev = {v: p for p, v in c.port_map.items()}
    out = {}
    for p in c.dut.ports:
        q = rev.get(p, p)
        out[p] = ("vdd" if q == "VDD" else "vss" if q == "VSS" else f"in_{q}" if q in c.inputs
                  else f"out_{q}" if q in c.outputs else f"nc_{q}")
    return out


def _v(c, node):
    """The vector of a DUT node: a port is a bench node, anything else lies inside XDUT."""
    tops = top_nodes(c)
    return f"v({tops[node].lower()})" if node in tops else f"v(xdut.{node.lower()})"


def _upset_test(c, ts, tend, vh, lines):
    """ngspice lines setting variable `up`: 0 no upset, 1 upset, 2 run did not finish."""
    lines += ["set up = 2", "let tl = time[length(time)-1]", f"if tl ge {_fmt(tend * 0.999)}", "  set up = 0"]
    for j, o in enumerate(c.outputs):
        if c.observe == "flip":
            lines += [f"  meas tran fin_{j} find v(out_{o.lower()}) at={_fmt(tend * 0.999)}",
                      f"  if $pre_{j} gt {vh}", f"    if fin_{j} lt {vh}", "      set up = 1", "    end",
                      "  else", f"    if fin_{j} gt {vh}", "      set up = 1", "    end", "  end"]
        else:
            lines += [f"  meas tran mn_{j} min v(out_{o.lower()}) from={_fmt(ts)} to={_fmt(tend)}",
                      f"  meas tran mx_{j} max v(out_{o.lower()}) from={_fmt(ts)} to={_fmt(tend)}",
                      f"  if $pre_{j} gt {vh}", f"    if mn_{j} lt {vh}", "      set up = 1", "    end",
                      "  else", f"    if mx_{j} gt {vh}", "      set up = 1", "    end", "  end"]
    lines.append("end")


def control_block(c, bench, cdef, cir_file):
    vdd = cdef["vdd"]
    vh = _fmt(vdd / 2)
    k = max(len(s.vectors) for s in c.states)
    ts, tend = timing(bench, k)
    tran = f"tran 1p {_fmt(tend)} 0 {_fmt(bench.prep_max_step)}"
    L = [f"* ---- {c.name}", f"source {cir_file}"] + [f"set g_{t} = 0" for t in range(len(c.strikes))]
    for si, st in enumerate(c.states):
        vecs = [st.vectors[0]] * (k - len(st.vectors)) + list(st.vectors)
        tag = f"{c.name} s{si}"
        for pi, p in enumerate(c.inputs):
            for j in range(k):
                L.append(f"alter vc_{p.lower()}_{j} dc = {_fmt(vecs[j][pi] * vdd)}")
        L += [tran]
        for j, o in enumerate(c.outputs):
            L += [f"meas tran pre_{j} find v(out_{o.lower()}) at={_fmt(ts)}", f'set pre_{j} = "$&pre_{j}"']
        for i, (_, _, node) in enumerate(c.nodes):
            L += [f"meas tran vn_{i} find {_v(c, node)} at={_fmt(ts)}", f'set vn_{i} = "$&vn_{i}"']
        _upset_test(c, ts, tend, vh, L)
        # the state is reached when every output sits within tol * VDD of the model's rail
        for j, e in enumerate(st.expect):
            if e == "1":
                L += [f"if $pre_{j} lt {_fmt(vdd * (1 - bench.state_tol))}", "  set up = 3", "end"]
            elif e == "0":
                L += [f"if $pre_{j} gt {_fmt(vdd * bench.state_tol)}", "  set up = 3", "end"]
        L += [f'echo "RES base {tag} $up"', "destroy all", "if $up eq 0"]
        after = len(L)
        for t, s in enumerate(c.strikes):
            not_rel = "le" if s.kind == "n" else "ge"      # n-strike needs the node at 1, p-strike at 0
            L.append("set rel = 1")
            for i in s.sources:
                L += [f"if $vn_{i} {not_rel} {vh}", "  set rel = 0", "end"]
            code = SEARCH.format(g=f"g_{t}", qmax=_fmt(bench.qmax), res=_fmt(bench.resolution),
                                 d0=_fmt(max(1.0, 10 * bench.resolution)), tag=tag, sid=s.sid,
                                 skip=" ".join(f"$vn_{i}" for i in s.sources))
            probe = [f"alter vq_{i} dc = $&qm" for i in s.sources] + [tran]
            _upset_test(c, ts, tend, vh, probe)
            probe.append("destroy all")
            off = [f"alter vq_{i} dc = 0" for i in s.sources]
            for line in code.splitlines():
                ind = line[:len(line) - len(line.lstrip())]
                if line.strip() == "PROBE":
                    L += [ind + x for x in probe]
                elif line.strip() == "OFF":
                    L += [ind + x for x in off]
                else:
                    L.append(line)
        L[after:] = ["  " + x for x in L[after:]] + ["end"]
    L += ["remcirc", f'echo "RES end {c.name}"']
    return L


# The search for one strike in one state. g_t: Qcrit of this strike in the
# previous state (0: none yet). Without a guess: one run at qcrit_max_fc, then
# bisection from [0, max]. With a guess: steps of d0, doubling, away from the
# guess until the upset is bracketed, then bisection to the resolution.
SEARCH = """\
if $rel eq 1
  set fail = 0
  set lo = -1
  set hi = -1
  if ${g} eq 0
    let qm = {qmax}
    PROBE
    if $up eq 2
      set fail = 1
    else
      if $up eq 1
        set hi = {qmax}
        set lo = 0
      else
        set lo = {qmax}
      end
    end
  else
    set d = {d0}
    let qm = ${g}
    set srch = 1
    while $srch eq 1
      PROBE
      if $up eq 2
        set fail = 1
        set srch = 0
      else
        if $up eq 1
          set hi = "$&qm"
          if $lo ge 0
            set srch = 0
          else
            if $hi le 0
              set lo = 0
              set srch = 0
            else
              let qm = $hi - $d
              if qm lt 0
                let qm = 0
              end
            end
          end
        else
          set lo = "$&qm"
          if $hi ge 0
            set srch = 0
          else
            if $lo ge {qmax}
              set srch = 0
            else
              let qm = $lo + $d
              if qm gt {qmax}
                let qm = {qmax}
              end
            end
          end
        end
        let dd = $d * 2
        set d = "$&dd"
      end
    end
  end
  if $fail eq 0
    if $hi ge 0
      while $hi - $lo gt {res}
        let qm = ($lo + $hi) / 2
        PROBE
        if $up eq 1
          set hi = "$&qm"
        else
          if $up eq 2
            set fail = 1
            set lo = "$hi"
          else
            set lo = "$&qm"
          end
        end
      end
    end
  end
  if $fail eq 1
    echo "RES q {tag} {sid} fail"
    set {g} = 0
  else
    if $hi ge 0
      echo "RES q {tag} {sid} $hi"
      set {g} = "$hi"
    else
      echo "RES q {tag} {sid} none"
      set {g} = 0
    end
  end
  OFF
else
  echo "RES skip {tag} {sid} {skip}"
end
"""


def session_text(blocks, corner):
    return Template((HERE / "session.sp.tmpl").read_text()).substitute(corner=corner, body="\n".join(blocks))


def safe(name):
    return re.sub(r"[^A-Za-z0-9_]+", "_", name)
