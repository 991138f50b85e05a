"""Internal energy of a timing arc, measured in the same transient as its
delay (decks/timing.sp), from the arc's own VDD and VSS sources.

Over one output edge the charge through the supply pins holds the load
charge (C*V through VDD on a rising output, through VSS on a falling one),
the short-circuit charge, the cell's internal nodes and the gate charge the
input pushes through the cell into the rails (it leaves through VDD on one
input edge and comes back on the other). Taking the mean of the VDD and the
VSS charge splits the latter evenly between the two edges; less the static
current over the window, times VDD, less C*VDD^2/2 (the load's switching
energy, which the tool adds itself) is the internal energy. Over a rise and
a fall this sums to the supply energy less C*VDD^2, as Liberty wants.
Liberty unit: pJ (pF * V^2)."""


def meas_lines(k, w1, w2):
    """ngspice measurements for arc k (sources vdd<k>, vss<k>): charge and
    end current of both windows."""
    out = []
    for n, (a, b) in ((1, w1), (2, w2)):
        for src in ("vdd", "vss"):
            out += [f"meas tran q{src}{n}_{k} INTEG i({src}{k}) FROM={a:.6e} TO={b:.6e}",
                    f"meas tran i{src}{n}_{k} FIND i({src}{k}) AT={b:.6e}"]
    return out


RESULTS = ["qvdd1", "ivdd1", "qvss1", "ivss1", "qvdd2", "ivdd2", "qvss2", "ivss2"]


def energy(vals, n, window, vdd, load):
    """pJ for window n (1 or 2); source currents are positive from + to - terminal,
    so the VDD source delivers negative current and the VSS source takes positive."""
    q_vdd = -(vals[f"qvdd{n}"] - vals[f"ivdd{n}"] * window)
    q_vss = vals[f"qvss{n}"] - vals[f"ivss{n}"] * window
    return (0.5 * (q_vdd + q_vss) * vdd - 0.5 * load * vdd * vdd) * 1e12
