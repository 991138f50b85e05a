"""The canonical form of an extracted netlist (the characteriser's input) does not
depend on how klayout-pex numbered the internal nets or ordered its lines, and it
refuses a netlist whose devices are not the schematic's."""
import random
import re

import pytest

from zunatally import pex
from zunatally.equiv.run import cell_gds
from zunatally.pex.canonical import canonical
from zunatally.qcrit.netlist import NetlistError

CELL = "zt_sum2"


@pytest.fixture(scope="module")
def raw():
    return pex.extract(cell_gds(CELL), CELL, tool="kpex", mode="CC")


def _renumbered(text, seed):
    """Internal nets \\$k renumbered by a random permutation, capacitor lines shuffled."""
    nums = sorted(set(re.findall(r"\\\$(\d+)", text)), key=int)
    assert nums, "no internal nets in the extracted netlist"
    perm = dict(zip(nums, random.Random(seed).sample([str(int(n) + 100) for n in nums], len(nums))))
    text = re.sub(r"\\\$(\d+)", lambda m: "\\$" + perm[m.group(1)], text)
    lines = text.replace("\n+", " ").splitlines()
    caps = [l for l in lines if l.startswith("Cext")]
    random.Random(seed).shuffle(caps)
    it = iter(caps)
    return "\n".join(next(it) if l.startswith("Cext") else l for l in lines) + "\n"


def test_canonical_form_ignores_numbering(raw, tmp_path):
    want = canonical(CELL, raw)
    assert "$" not in want
    for seed in (1, 2):
        p = tmp_path / f"renumbered{seed}.spice"
        p.write_text(_renumbered(raw.read_text(), seed))
        assert p.read_text() != raw.read_text()
        assert canonical(CELL, p) == want


def test_canonical_form_refuses_a_rewired_device(raw, tmp_path):
    text = raw.read_text().replace("\n+", " ")
    line = next(l for l in text.splitlines() if " H1 " in l and "sg13_lv_nmos" in l)
    bad = tmp_path / "rewired.spice"
    bad.write_text(text.replace(line, line.replace(" H1 ", " H0 ", 1)))
    with pytest.raises(NetlistError):
        canonical(CELL, bad)
