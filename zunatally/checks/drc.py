"""The kit's DRC (run_drc.py --no_density) on one GDS; the verdict is read
from the report database it writes, never from its exit code."""
import subprocess
import sys
from pathlib import Path

import klayout.rdb as rdb

from .. import kit


def parse_lyrdb(path):
    """-> list of (rule, first value text) for every violation in the report."""
    db = rdb.ReportDatabase("")
    db.load(str(path))
    out = []
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        vals = [str(v) for v in item.each_value()]
        out.append((rule, vals[0] if vals else ""))
    return out


def run(gds, run_dir, topcell=None, extra=()):
    """Run the kit deck in its own directory; return a result dict."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [kit.kit_python(), str(kit.drc_script()), f"--path={Path(gds).resolve()}",
           "--no_density", "--run_dir=.", *extra]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        return {"ok": False, "errors": None, "violations": [],
                "note": f"no report written (see {run_dir / 'drc.log'})"}
    viol = []
    for d in dbs:
        viol += parse_lyrdb(d)
    return {"ok": len(viol) == 0, "errors": len(viol), "violations": viol[:50],
            "rules": sorted({r for r, _ in viol})}


if __name__ == "__main__":
    r = run(sys.argv[1], sys.argv[2])
    print(r)
    sys.exit(0 if r["ok"] else 1)
