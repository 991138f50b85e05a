"""Magic extraction with the kit's magicrc (ext2spice lvs, cthresh 0). Mode CC
only: coupling capacitances, no resistances. Kept for comparison with kpex
(zunatally.pex.compare); this Magic version over-counts sidewall capacitance."""
import shutil
import subprocess
from pathlib import Path

from .. import kit


def _rc():
    p = kit.pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not p.is_file():
        from . import PexError
        raise PexError(f"{p}: kit magicrc not found")
    return p


def version():
    p = subprocess.run(["magic", "-dnull", "-noconsole", "--version"], capture_output=True, text=True)
    return p.stdout.strip() + _rc().read_text()


def run(gds, top, run_dir, out_netlist, mode):
    from . import PexError
    if mode != "CC":
        raise PexError(f"magic extraction: mode '{mode}' not supported here (only CC)")
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    (run_dir / "run.tcl").write_text(
        f"gds read {Path(gds).resolve()}\nload {top}\nselect top cell\nextract all\n"
        f"ext2spice lvs\next2spice cthresh 0\next2spice -o {top}.spice\nquit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(_rc()), "run.tcl"],
                       cwd=run_dir, env=kit.env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / "magic.log").write_text(p.stdout + p.stderr)
    out = run_dir / f"{top}.spice"
    if not out.is_file():
        raise PexError(f"{run_dir / 'magic.log'}: magic extraction failed on {gds} cell {top}")
    shutil.copyfile(out, out_netlist)
