"""Keeper check: the copy of each dynamic cell without its keeper (MK*) must
show a lower Qcrit at its dynamic node than the intact cell. Per cell and
corner the worst case (lowest Qcrit over states and strike types) at each
dynamic node is compared; the check flags the cell when the copy's worst case
lies more than the bisection resolution below the intact cell's. A dynamic
cell whose copy is not flagged fails `make qcrit` and tests/test_qcrit.py."""
from dataclasses import dataclass


@dataclass
class KeeperCheck:
    cell: str
    corner: str
    node: str
    intact: object       # fC or "none"
    removed: object
    flagged: bool
    detail: str


def worst(rows):
    nums = [r.qcrit for r in rows if isinstance(r.qcrit, float)]
    if any(isinstance(r.qcrit, str) and r.qcrit not in ("none", "never") for r in rows):
        return "fail"
    return min(nums) if nums else "none"


def check(res):
    out = []
    res_fc = res.bench.resolution
    copies = {(r.cell, r.corner, r.node) for r in res.rows if r.variant == "nokeeper"}
    for cell, corner, node in sorted(copies):
        intact = worst([r for r in res.rows if (r.cell, r.corner, r.node, r.variant) == (cell, corner, node, "")])
        removed = worst([r for r in res.rows
                         if (r.cell, r.corner, r.node, r.variant) == (cell, corner, node, "nokeeper")])
        if not isinstance(removed, float):
            flagged, why = False, f"no Qcrit without keeper ({removed})"
        elif intact == "fail":
            flagged, why = False, "intact cell's simulation failed"
        else:
            ref = res.bench.qmax if intact == "none" else intact
            flagged = removed < ref - res_fc
            why = (f"{removed:.1f} fC without keeper vs {'> ' if intact == 'none' else ''}{ref:.1f} fC intact")
        out.append(KeeperCheck(cell, corner, node, intact, removed, flagged, why))
    return out


# ---- the damage entry (zunatally/damage.py) ------------------------------------------
def damage_make(workdir):
    """The bench on every dynamic cell with a keeper and on its keeper-removed copy
    (dynamic nodes only, first bench corner); the run directory goes under workdir."""
    from .. import library
    from . import config, run
    cells = [n for n in library.names() if library.get(n).kind in run.DYN_KINDS]
    corner = config.load().corners[:1]
    res = run.run_all(cells, corner, subset=True, progress=lambda s: None, kit_cells=False,
                      out=workdir / "qcrit", cpus=None)
    return {"cells": cells, "checks": res.keeper}


def damage_caught(paths, workdir):
    checks = paths["checks"]
    missing = [c for c in paths["cells"] if not any(k.cell == c for k in checks)]
    bad = [k for k in checks if not k.flagged]
    fq = lambda q: f"{q:.1f}" if isinstance(q, float) else str(q)
    detail = (f"{len(checks) - len(bad)}/{len(checks)} flagged, worst Qcrit intact -> without keeper (fC): "
              + ", ".join(f"{k.cell} {fq(k.intact)} -> {fq(k.removed)}" for k in checks))
    if missing:
        return False, f"no keeper check for {', '.join(missing)}"
    return not bad and bool(checks), detail
