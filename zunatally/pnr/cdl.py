"""CDL of a routed design for LVS: OpenROAD's write_cdl of the final database
(every instance, fillers included, pins in the order of the cells' .SUBCKT
lines) followed by the hand-written schematics cells/<cell>/<cell>.cdl
(the platform's zuna_tally.cdl)."""
import subprocess
from pathlib import Path


class CdlError(Exception):
    pass


def write(odb, masters, out):
    """-> path of the LVS netlist (top subcircuit + every cell's schematic)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    top = out.with_suffix(".top.cdl")
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {odb}\nwrite_cdl -include_fillers -masters {masters} {top}\n")
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    if p.returncode != 0 or not top.is_file():
        raise CdlError(f"{odb}: write_cdl failed: {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    out.write_text(top.read_text() + Path(masters).read_text())
    return out
