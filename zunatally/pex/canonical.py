"""An extracted (CC) netlist in a canonical form, the same text from every run.

klayout-pex numbers a cell's internal nets differently from run to run (zt_sum2:
\\$10 in one run is \\$3 in the next), and ngspice's operating point follows the
matrix order in the last printed digits, so a Liberty characterised on the raw
netlist is not byte-reproducible. Here every device and internal net takes its
schematic name (devices matched to cells/<cell>/<cell>.cdl by type, width and
connections, qcrit.netlist.match), devices come in schematic order, and the
coupling capacitors are summed per pair of nets and sorted.
"""
from ..qcrit import netlist as qn


def canonical(cell, path):
    """-> ngspice text of `.subckt cell` (schematic port order) for the extracted netlist at path."""
    sch = qn.schematic(cell)
    dut = qn.extracted(cell, path, sch)
    devline = {dv.line for dv in dut.devices}
    caps = {}
    for k, line in enumerate(dut.body):
        t = line.split()
        if k in devline:
            continue
        if t[0][0] in "cC" and len(t) >= 4:
            a, b = sorted(t[1:3])
            if a != b:
                caps[(a, b)] = caps.get((a, b), 0.0) + qn.spice_num(t[3])
            continue
        raise qn.NetlistError(f"{path}: '{line[:60]}': only MOS devices and capacitors have a canonical form "
                              "(extract in CC mode)")
    out = [f".subckt {cell} {' '.join(sch.ports)}"]
    for dv in dut.devices:
        t = dut.body[dv.line].split()
        out.append(" ".join([f"X{dv.name}"] + t[1:]))
    out += [f"C{i} {a} {b} {v:.6e}" for i, ((a, b), v) in enumerate(sorted(caps.items()), 1)]
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"
