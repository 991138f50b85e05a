"""Facts about the kit's own sg13g2_stdcell, read from its LEF (for ratios)."""
import re
from functools import lru_cache

from . import kit


@lru_cache(None)
def sizes():
    text = kit.stdcell("lef", "sg13g2_stdcell.lef").read_text()
    out = {}
    for m in re.finditer(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S):
        out[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return out


def area(name):
    w, h = sizes()[name]
    return w * h
