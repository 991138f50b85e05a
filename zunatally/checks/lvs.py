"""The kit's LVS (run_lvs.py --run_mode=deep) of one cell against its
hand-written schematic. The kit script exits 0 even on a mismatch, so the
verdict is read from its log."""
import re
import subprocess
import sys
from pathlib import Path

from .. import kit

PASS = re.compile(r"Comparison mode: PASS \(netlists match\)|Congratulations! Netlists match")
FAIL = re.compile(r"Comparison mode: FAIL[^|\n]*|ERROR : Netlists don't match|Netlists don't match")


def verdict(log_text):
    if PASS.search(log_text):
        return "match"
    m = FAIL.search(log_text)
    if m:
        return "mismatch"
    return "no verdict"


def run(gds, netlist, run_dir, topcell):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit.kit_python(), str(kit.lvs_script()), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(netlist).resolve()}", "--run_mode=deep", "--run_dir=.",
           f"--topcell={topcell}"]
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "lvs.log").write_text(log)
    v = verdict(log)
    return {"ok": v == "match", "verdict": v}


if __name__ == "__main__":
    r = run(*sys.argv[1:5])
    print(r)
    sys.exit(0 if r["ok"] else 1)
