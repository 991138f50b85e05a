"""Kit device values for the paper's eq. (7), from small ngspice runs on
sg13_lv_nmos / sg13_lv_pmos at one corner (one session):

- Isat (A/um): |Id| at |Vgs| = |Vds| = VDD, W = 1 um, L = template.gate_length.
- Cg (F/um): gate charge taken from 0 to full swing with source, drain and bulk
  on the rail, / VDD (the gate's share of a switching output's load).
- Cj (F/um): drain charge of the cell's own output-node evaluate device (its
  extracted W, AD, PD), held off, drain swung over VDD, / VDD / W. Junction
  plus gate-drain overlap: what that drain adds to the node it drives.
"""
from pathlib import Path

from .. import ngspice

NAMES = ("isat_n", "isat_p", "cg_n", "cg_p", "cj_n", "cj_p")


class DeviceError(Exception):
    pass


def _devices(netlist):
    """-> list of (nodes[4], model, params{}) of the X device lines."""
    text = Path(netlist).read_text().replace("\n+", " ")
    out = []
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 6 and f[0].upper().startswith("X") and f[5].startswith("sg13_lv_"):
            params = dict(t.split("=", 1) for t in f[6:] if "=" in t)
            out.append((f[1:5], f[5], {k.lower(): float(v) for k, v in params.items()}))
    return out


def _on(node, net):
    return node == net or node.startswith(net + ".")


def output_device(netlist, out, model, width):
    """The evaluate device of type `model` and width `width` (um) with a
    diffusion on the output net: -> (w, area, perimeter) in m, m2, m."""
    for nodes, m, p in _devices(netlist):
        if m != model or abs(p.get("w", 0) - width * 1e-6) > 1e-9:
            continue
        if _on(nodes[0], out):
            return p["w"], p["ad"], p["pd"]
        if _on(nodes[2], out):
            return p["w"], p["as"], p["ps"]
    raise DeviceError(f"{netlist}: no {model} of width {width} um on net {out}")


def measure(corner, lgate, geom_n, geom_p, run_dir):
    """corner: dict from rules 'corners'; geom_*: (w, area, perim) of the
    output devices. -> dict NAMES -> value (per um of width)."""
    vdd = corner["vdd"]
    (wn, an, pn), (wp, ap, pp) = geom_n, geom_p
    L = f"{lgate}u"
    deck = f"""* kit device values for eq. (7)
.lib cornerMOSlv.lib {corner['model']}
.temp {corner['temp']}
VDD vdd 0 DC {vdd}
VDN dn 0 DC {vdd}
XI1 dn vdd 0 0 sg13_lv_nmos w=1u l={L}
VDP dp 0 DC 0
XI2 dp 0 vdd vdd sg13_lv_pmos w=1u l={L}
VGN gn 0 PWL(0 0 1n {vdd})
XG1 0 gn 0 0 sg13_lv_nmos w=1u l={L}
VGP gp 0 PWL(0 {vdd} 1n 0)
XG2 vdd gp vdd vdd sg13_lv_pmos w=1u l={L}
VJN jn 0 PWL(0 0 1n {vdd})
XJ1 jn 0 0 0 sg13_lv_nmos w={wn} l={L} ad={an} pd={pn} as=0 ps=0
VJP jp 0 PWL(0 {vdd} 1n 0)
XJ2 jp vdd vdd vdd sg13_lv_pmos w={wp} l={L} ad={ap} pd={pp} as=0 ps=0
.control
op
echo "RES isat $&i(VDN) $&i(VDP)"
tran 1p 1n
meas tran qgn integ i(VGN) from=0 to=1n
meas tran qgp integ i(VGP) from=0 to=1n
meas tran qjn integ i(VJN) from=0 to=1n
meas tran qjp integ i(VJP) from=0 to=1n
echo "RES q $&qgn $&qgp $&qjn $&qjp"
.endc
.end
"""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    p = ngspice.run(run_dir, "devices.sp", deck)
    res = {r[0]: r[1:] for r in p.records() if r}
    try:
        idn, idp = (abs(float(x)) for x in res["isat"])
        qgn, qgp, qjn, qjp = (abs(float(x)) for x in res["q"])
    except (KeyError, ValueError):
        raise DeviceError(p.reason("ngspice gave no device values"))
    return {"isat_n": idn, "isat_p": idp, "cg_n": qgn / vdd, "cg_p": qgp / vdd,
            "cj_n": qjn / vdd / (wn * 1e6), "cj_p": qjp / vdd / (wp * 1e6)}
