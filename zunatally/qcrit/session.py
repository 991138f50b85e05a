"""One ngspice process per corner: writes every circuit file and the control
script into the corner's run directory, runs it (zunatally.ngspice), and reads
the RES lines."""
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from . import deck


BASE_FAULT = {"1": "unstable", "2": "fail", "3": "unreached"}


class SessionError(Exception):
    pass


@dataclass
class Point:
    circuit: str
    state: str          # state label
    strike: str         # strike id ("Y.n", "X0+X2.n")
    qcrit: object       # float fC, "none" (no upset up to qcrit_max_fc), "fail", "skip" (not
                        # reverse-biased), or for the whole state (strike None) a BASE_FAULT value


def write(circuits, bench, corner, cdef, load, run_dir):
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    blocks = []
    for c in circuits:
        f = f"{deck.safe(c.name)}.cir"
        (run_dir / f).write_text(deck.circuit_text(c, bench, corner, cdef, load))
        blocks += deck.control_block(c, bench, cdef, f)
    deck_path = run_dir / "session.sp"
    deck_path.write_text(deck.session_text(blocks, corner))
    return deck_path


def run(circuits, bench, corner, cdef, load, run_dir, cpus=None, progress=None):
    """-> (list of Point, wall time s). cpus: e.g. "0" to pin the process (taskset).
    progress(text) is called as each circuit finishes."""
    deck_path = write(circuits, bench, corner, cdef, load, run_dir)
    t0 = time.time()
    k = [0]

    def on_line(line):
        if line.startswith("RES end ") and progress:
            k[0] += 1
            progress(f"[{corner} {k[0]}/{len(circuits)}] {line.split()[2]} done ({time.time() - t0:.0f} s)")

    res = ngspice.run(deck_path.parent, deck_path.name, cpus=cpus, on_line=on_line)
    wall = time.time() - t0
    bad = res.failure()
    if bad:
        raise SessionError(bad)
    return parse(res.stdout, circuits, res.log, res.returncode, res.stderr), wall


def parse(stdout, circuits, log, rc=0, stderr=""):
    res = [l.split() for l in stdout.splitlines() if l.startswith("RES ")]
    if rc != 0 or not res or res[-1] != ["RES", "done"]:
        raise SessionError(f"{log}: ngspice session did not finish (exit {rc})")
    # a failed measurement or an unset variable would silently turn a test into "no upset"
    bad = [l for l in (stdout + "\n" + stderr).splitlines()
           if l.lower().startswith(("error", "pperror")) or "no such" in l.lower()]
    if bad:
        raise SessionError(f"{log}: {bad[0][:160]}")
    labels = {(c.name, f"s{i}"): st.label for c in circuits for i, st in enumerate(c.states)}
    points, seen_base = [], set()
    for r in res[:-1]:
        if r[1] == "end":
            continue
        kind, circ, sidx = r[1], r[2], r[3]
        if (circ, sidx) not in labels:
            raise SessionError(f"{log}: unknown circuit/state {circ} {sidx}")
        label = labels[(circ, sidx)]
        if kind == "base":
            if r[4] != "0":         # 1: upset without charge, 2: run failed, 3: outputs not at the model's values
                points.append(Point(circ, label, None, BASE_FAULT[r[4]]))
            seen_base.add((circ, sidx))
        elif kind == "q":
            v = r[5]
            points.append(Point(circ, label, r[4], v if v in ("none", "fail") else float(v)))
        elif kind == "skip":
            points.append(Point(circ, label, r[4], "skip"))
    missing = [k for k in labels if k not in seen_base]
    if missing:
        raise SessionError(f"{log}: no result for {missing[0][0]} state {labels[missing[0]]}")
    return points
