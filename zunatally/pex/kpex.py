"""klayout-pex (kpex) 2.5D analytical engine, run from its own venv build/kpex-venv
(it needs Python >= 3.12; `make pex-venv` installs requirements-pex.txt there).
It runs its own copy of the kit's KLayout LVS for connectivity, so net names
and device parameters are those of the kit LVS extraction."""
import shutil
import subprocess
from pathlib import Path

from .. import kit, runs

ROOT = Path(__file__).resolve().parent.parent.parent
VENV = runs.shared("kpex-venv")    # made by make pex-venv, read only here
EXE = VENV / "bin" / "kpex"
REQ = ROOT / "requirements-pex.txt"


def version():
    return REQ.read_text() if REQ.is_file() else "unpinned"


def run(gds, top, run_dir, out_netlist, mode):
    from . import PexError
    if not EXE.exists():
        raise PexError(f"{EXE}: klayout-pex not installed (run 'make pex-venv')")
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [str(EXE), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", mode,
           "--gds", str(Path(gds).resolve()), "--cell", top, "--out-dir", "out",
           "--threads", "1", "--cache-lvs", "False"]
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    (run_dir / "kpex.log").write_text(p.stdout + p.stderr)
    found = sorted(run_dir.glob(f"out/*/{top}_k25d_pex_netlist.spice"))
    if p.returncode != 0 or not found:
        raise PexError(f"{run_dir / 'kpex.log'}: kpex failed on {gds} cell {top} (exit {p.returncode})")
    shutil.copyfile(found[0], out_netlist)
