"""Where the kit and its tools lie; a clear one-line error when they do not."""
import os
from pathlib import Path


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech").is_dir():
        raise KitError(f"{kit}: IHP SG13G2 kit not found (set PDK_ROOT)")
    return kit


def kit_python():
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(py).exists():
        raise KitError(f"{py}: kit Python (PYTHON_EXE) not found")
    return py


def drc_script():
    p = pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    if not p.is_file():
        raise KitError(f"{p}: kit DRC script not found")
    return p


def lvs_script():
    p = pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    if not p.is_file():
        raise KitError(f"{p}: kit LVS script not found")
    return p


def stdcell(*parts):
    return pdk_root().joinpath("libs.ref/sg13g2_stdcell", *parts)


def env():
    e = dict(os.environ)
    e["PDK"] = "ihp-sg13g2"
    e["PDK_ROOT"] = str(pdk_root().parent)
    return e
